# me_seq on sky130hd through the kit's stock OpenROAD flow (ORFS): the design configuration that
# flow/run.sh passes as DESIGN_CONFIG. Paths are absolute, from this file's own place, because the
# flow runs in the run folder, not in the project's root.
ME_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ME_ROOT := $(patsubst %/,%,$(dir $(ME_FLOW)))

export DESIGN_NAME = me_seq
export PLATFORM    = sky130hd

# The RTL is SystemVerilog (always_ff, logic, int unsigned parameters): ORFS's slang front end
# (read_slang, built into this Yosys) reads it as the project's own synthesis rule does.
export VERILOG_FILES      = $(ME_ROOT)/rtl/me_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ME_FLOW)/me_seq.sdc

# Area-oriented ABC: the 400 ns period leaves hundreds of ns of slack, and fewer cells leak less.
export ABC_AREA = 1

# Floorplan: a fixed 50 um square die with a 39 x 38 um core for about 60 cells (582 um2 after
# synthesis, 684 um2 routed: 46% of the core), so that the kit grid's met4 and met5 straps (27 um
# pitch) cross the core at least once each way, with room for the six signal pins on its edge.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
# Target density a little over the utilisation: the cells spread over the core and leave the router
# free tracks.
export PLACE_DENSITY = 0.50

# Timing repair at two corners at once, the slow and fast ones of signoff's sky130hd timing: ss at
# 100 C and 1.60 V, ff at -40 C and 1.95 V. Synthesis still maps with the platform's typical
# library (LIB_FILES).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold repaired to 100 ps of margin at the flow's own parasitic estimate, so that the extracted
# wires of the routed block do not turn a small hold slack into a miss at the fast corner.
export HOLD_SLACK_MARGIN = 0.1

# One thread: the machine is shared.
export NUM_CORES = 1
