# ABECOL build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

LEAVES := abecol_bitcell abecol_pgen abecol_cmp
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist rtl test signoff clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem wants its own folder, or parallel runs exit 1 with no netlist
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*" >&2; exit 1; }

clean:
	rm -rf build
