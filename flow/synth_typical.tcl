# Yosys: the logic mapped to the kit's cells at the typical Liberty, for the power bench
yosys -import

set liberty $::env(LIBERTY)
read_liberty -lib $liberty
read_slang -D SYNTHESIS {*}$::env(RTL) --top abecol_logic

synth -top abecol_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# one root buffer, so that the clock net's own switching is counted
setattr -set clkbuf_sink 1 =*/w:CLK
clkbufmap -buf sg13g2_buf_4 X:A w:clk
opt_clean -purge

# plain instance names: Icarus cannot annotate SDF onto escaped hierarchical ones
yosys rename -hide t:*

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $::env(NETLIST)
