# ABECOL build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
export PDK := ihp-sg13g2
PYTHON ?= python3

LEAVES := abecol_bitcell abecol_pgen abecol_cmp
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist layout layout-png rtl rtl-test model-test logic-netlist flow test check signoff \
  clean array-mismatch crossed plots

all: netlist rtl logic-netlist layout

netlist: $(NETLISTS)

# drawn core, written by Magic in batch into build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_TCL := $(wildcard layout/*.tcl)

layout: build/layout/abecol_core.gds

build/layout/abecol_core.gds: $(LAYOUT_TCL)
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/abecol_core.tcl > magic.log 2>&1
	@test -s $@ || { echo "Magic wrote no GDS, see build/layout/magic.log" >&2; exit 1; }
	@! grep -q "illegal\|rror" build/layout/magic.log || { grep "illegal\|rror" build/layout/magic.log >&2; exit 1; }

# committed picture of the core, redrawn by hand after a layout change
layout-png: build/layout/abecol_core.gds
	klayout -zz -rd gds=$< -rd png=doc/abecol_core.png -r layout/plot_core.py

# logic: one bench-side host per whole-circuit bench, each with its own sequence
RTL := rtl/abecol_clock_gate.sv rtl/abecol_phase.sv rtl/abecol_hold.sv rtl/abecol_ctrl.sv \
  rtl/abecol_compose.sv rtl/abecol_logic.sv
HOSTS := TRANSFER CHECKER CYCLE LEAK POWER

rtl: $(HOSTS:%=build/rtl/host_%.vvp)

build/rtl/host_%.vvp: $(RTL) benches/abecol_host.sv
	@mkdir -p build/rtl
	iverilog -g2012 -DBENCH_$* -o $@ $(RTL) benches/abecol_host.sv

# the logic mapped to the kit's cells at the typical Liberty, for the power bench
LIBERTY_TYPICAL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

logic-netlist: build/logic/abecol_logic.v

build/logic/abecol_logic.v: $(RTL) flow/synth_typical.tcl
	@mkdir -p build/logic
	LIBERTY=$(LIBERTY_TYPICAL) RTL="$(RTL)" NETLIST=$@ yosys -q -l build/logic/synth.log -c flow/synth_typical.tcl

# the logic through the kit's stock OpenROAD flow, worked in build/flow/orfs on two threads
flow:
	$(PYTHON) -m abecol.flow build/flow

build/rtl/ctrl_tb.vvp: $(RTL) tests/rtl/ctrl_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL) tests/rtl/ctrl_tb.sv

# vvp's exit status does not follow $$fatal, so the summary line decides
rtl-test: build/rtl/ctrl_tb.vvp
	vvp -n $< | tee build/rtl/ctrl_tb.log
	@grep -q "^ctrl_tb: [0-9]* passed, 0 failed" build/rtl/ctrl_tb.log

# real-number model against its own equations, on hand-written parameters
MODEL := $(addprefix model/,abecol_model_params.sv abecol_rows_model.sv abecol_pgen_model.sv \
  abecol_write_model.sv abecol_core_model.sv abecol_mux_model.sv abecol_flash_model.sv abecol_model.sv)

build/model/model_tb.vvp: $(MODEL) benches/abecol_timing.sv tests/model/model_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL) benches/abecol_timing.sv tests/model/model_tb.sv

model-test: build/model/model_tb.vvp
	vvp -n $< +abecol_params=tests/cases/model_params.txt | tee build/model/model_tb.log
	@grep -q "^model_tb: [0-9]* passed, 0 failed" build/model/model_tb.log

test:
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration; rows still open are printed from signoff/pending
signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== rows still open (signoff/pending)"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

check: all rtl-test model-test test signoff

# xschem wants its own folder, or parallel runs exit 1 with no netlist
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

clean:
	rm -rf build

# longer records than CI carries, run by hand and recorded in the README
array-mismatch: netlist
	signoff sim signoff/abecol.toml array --corner fs --samples 20 --out build/signoff/array-mismatch

# block benches at the crossed corners of signoff/crossed, which the loop of make signoff skips
CROSSED := signoff/crossed/abecol_crossed.toml
CROSSED_CORNERS := slow_hot,fast_cold,fast_low_hot,slow_bcs,fast_wcs

# both runs go ahead when the first misses a row, and make still fails at the end
crossed: netlist layout
	@status=0; \
	signoff sim $(CROSSED) bitcell array pgen flash mux --corner $(CROSSED_CORNERS) \
	  --samples 0 -j 2 --out build/crossed/blocks || status=1; \
	signoff sim $(CROSSED) slice --corner $(CROSSED_CORNERS) \
	  --samples 10 -j 2 --out build/crossed/slice || status=1; \
	exit $$status

# datasheet plots: the model against the transistors and the trim, at the five corners
PLOT_CORNERS := tt,slow,fast,sf,fs

# Rows meant for one corner are printed as missed at the others, so the runs' exit status is
# left aside and the plot script fails on any record that a run did not leave.
plots: netlist layout
	-signoff sim signoff/abecol.toml model --corner $(PLOT_CORNERS) --samples 0 -j 3 --out build/plots/model
	-signoff sim signoff/abecol.toml pgen --corner $(PLOT_CORNERS) --samples 0 -j 3 --out build/plots/pgen
	$(PYTHON) -m abecol.plots build/plots doc
