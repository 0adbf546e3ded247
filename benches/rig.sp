* Whole-circuit rig shared by the transfer, checker, cycle, leak and power benches

* supply, ramped from zero in 1 ns: the runs start without an operating point,
* which ngspice could not find for some mismatch samples
vdd vdd 0 pwl(0 0 1n {vdd})

* 160 MHz clock for the logic, from a driver of about 100 ohm. It reaches only the
* bench-side logic, through a threshold at half the supply, so we use a sine: a pulse's
* corners are breakpoints that cost the solver about one Newton iteration in six for no
* change in the IP. A phase of -30 degrees starts it clearly low and puts the first rising
* edge at 0.52 ns, before the host's reset pulse ends.
vclk clk_source 0 sin({vdd/2} {vdd/2} 160meg 0 0 -30)
rclk clk_source clk_pin 100
cclk clk_pin 0 10f

* clk_early_pin and clk_late_pin come from the deck: the cycle bench skews them,
* the others tie them to clk_pin

* threshold at half the supply; a window between two levels turns one edge into two
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_pin dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

aclk [clk_pin clk_early_pin clk_late_pin] [clk clk_early clk_late] to_logic
atherm [therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0]
+ [therm_d15 therm_d14 therm_d13 therm_d12 therm_d11 therm_d10 therm_d9 therm_d8 therm_d7 therm_d6 therm_d5 therm_d4 therm_d3 therm_d2 therm_d1 therm_d0] to_logic

* bench-side logic: timing controller, host and abecol_ctrl
ahost [clk clk_early clk_late therm_d15 therm_d14 therm_d13 therm_d12 therm_d11 therm_d10 therm_d9 therm_d8 therm_d7 therm_d6 therm_d5 therm_d4 therm_d3 therm_d2 therm_d1 therm_d0]
+ [pre_d hold_d sel_d3 sel_d2 sel_d1 sel_d0 cmp_d x_d15 x_d14 x_d13 x_d12 x_d11 x_d10 x_d9 x_d8 x_d7 x_d6 x_d5 x_d4 x_d3 x_d2 x_d1 x_d0
+ wwl_d15 wwl_d14 wwl_d13 wwl_d12 wwl_d11 wwl_d10 wwl_d9 wwl_d8 wwl_d7 wwl_d6 wwl_d5 wwl_d4 wwl_d3 wwl_d2 wwl_d1 wwl_d0 wd_d3 wd_d2 wd_d1 wd_d0 we_d trim_d3 trim_d2 trim_d1 trim_d0] host

* logic outputs to the pins, each through 300 ohm of driver
adrive [pre_d hold_d sel_d3 sel_d2 sel_d1 sel_d0 cmp_d x_d15 x_d14 x_d13 x_d12 x_d11 x_d10 x_d9 x_d8 x_d7 x_d6 x_d5 x_d4 x_d3 x_d2 x_d1 x_d0
+ wwl_d15 wwl_d14 wwl_d13 wwl_d12 wwl_d11 wwl_d10 wwl_d9 wwl_d8 wwl_d7 wwl_d6 wwl_d5 wwl_d4 wwl_d3 wwl_d2 wwl_d1 wwl_d0 wd_d3 wd_d2 wd_d1 wd_d0 we_d trim_d3 trim_d2 trim_d1 trim_d0]
+ [pre_drv hold_drv sel_drv3 sel_drv2 sel_drv1 sel_drv0 cmp_drv x_drv15 x_drv14 x_drv13 x_drv12 x_drv11 x_drv10 x_drv9 x_drv8 x_drv7 x_drv6 x_drv5 x_drv4 x_drv3 x_drv2 x_drv1 x_drv0
+ wwl_drv15 wwl_drv14 wwl_drv13 wwl_drv12 wwl_drv11 wwl_drv10 wwl_drv9 wwl_drv8 wwl_drv7 wwl_drv6 wwl_drv5 wwl_drv4 wwl_drv3 wwl_drv2 wwl_drv1 wwl_drv0 wd_drv3 wd_drv2 wd_drv1 wd_drv0 we_drv trim_drv3 trim_drv2 trim_drv1 trim_drv0] to_pin
rpre pre_drv pre 300
rhold hold_drv hold 300
rsel3 sel_drv3 sel3 300
rsel2 sel_drv2 sel2 300
rsel1 sel_drv1 sel1 300
rsel0 sel_drv0 sel0 300
rcmp cmp_drv cmp 300
rx15 x_drv15 x15 300
rx14 x_drv14 x14 300
rx13 x_drv13 x13 300
rx12 x_drv12 x12 300
rx11 x_drv11 x11 300
rx10 x_drv10 x10 300
rx9 x_drv9 x9 300
rx8 x_drv8 x8 300
rx7 x_drv7 x7 300
rx6 x_drv6 x6 300
rx5 x_drv5 x5 300
rx4 x_drv4 x4 300
rx3 x_drv3 x3 300
rx2 x_drv2 x2 300
rx1 x_drv1 x1 300
rx0 x_drv0 x0 300
rwwl15 wwl_drv15 wwl15 300
rwwl14 wwl_drv14 wwl14 300
rwwl13 wwl_drv13 wwl13 300
rwwl12 wwl_drv12 wwl12 300
rwwl11 wwl_drv11 wwl11 300
rwwl10 wwl_drv10 wwl10 300
rwwl9 wwl_drv9 wwl9 300
rwwl8 wwl_drv8 wwl8 300
rwwl7 wwl_drv7 wwl7 300
rwwl6 wwl_drv6 wwl6 300
rwwl5 wwl_drv5 wwl5 300
rwwl4 wwl_drv4 wwl4 300
rwwl3 wwl_drv3 wwl3 300
rwwl2 wwl_drv2 wwl2 300
rwwl1 wwl_drv1 wwl1 300
rwwl0 wwl_drv0 wwl0 300
rwd3 wd_drv3 wd3 300
rwd2 wd_drv2 wd2 300
rwd1 wd_drv1 wd1 300
rwd0 wd_drv0 wd0 300
rwe we_drv we 300
rtrim3 trim_drv3 trim3 300
rtrim2 trim_drv2 trim2 300
rtrim1 trim_drv1 trim1 300
rtrim0 trim_drv0 trim0 300

* logic inputs on the converter outputs
ctherm0 therm0 0 5f
ctherm1 therm1 0 5f
ctherm2 therm2 0 5f
ctherm3 therm3 0 5f
ctherm4 therm4 0 5f
ctherm5 therm5 0 5f
ctherm6 therm6 0 5f
ctherm7 therm7 0 5f
ctherm8 therm8 0 5f
ctherm9 therm9 0 5f
ctherm10 therm10 0 5f
ctherm11 therm11 0 5f
ctherm12 therm12 0 5f
ctherm13 therm13 0 5f
ctherm14 therm14 0 5f
ctherm15 therm15 0 5f

xdut pre hold sel0 sel1 sel2 sel3 cmp x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wd0 wd1 wd2 wd3 we trim0 trim1 trim2 trim3
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 vdd 0 abecol
