# OpenROAD-flow-scripts: the logic beside the array, at the kit's slow and fast corners
export DESIGN_NAME = abecol_logic
export DESIGN_NICKNAME = abecol_logic
export PLATFORM = ihp-sg13g2

ABECOL := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(addprefix $(ABECOL)/rtl/, abecol_clock_gate.sv abecol_phase.sv abecol_hold.sv \
  abecol_ctrl.sv abecol_compose.sv abecol_logic.sv)
export SDC_FILE = $(ABECOL)/flow/abecol_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing is repaired and reported at the platform's slow (1.08 V, 125 C) and fast (1.32 V,
# -40 C) Liberty. Hold is repaired with 0.1 ns to spare, because routing takes some of it back.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# the Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid and some global-routing headroom, for a short detailed route
export MAKE_TRACKS = $(ABECOL)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ABECOL)/flow/fastroute.tcl
