# Laitro logic on sky130_fd_sc_hd, for the stock OpenROAD flow (run.sh sets LAITRO_ROOT)

export DESIGN_NAME = laitro_logic
export DESIGN_NICKNAME = laitro_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(LAITRO_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LAITRO_ROOT)/flow/logic.sdc

# The full-adder cells ripple at about 0.9 ns a bit at the slow corner, so ABC maps the adders
export ADDER_MAP_FILE :=

# Slow and fast corners
# The kit has no view at 125 C or at 1.71 V and 1.89 V. We take its usual sign-off pair, whose
# supplies lie outside ours on each side, and time both with nominal extracted wiring.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
# At 50% and no padding the detailed router was left with more than a thousand met1 shorts at
# pins after three passes.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Left to itself, buffer_ports picks clkdlybuf4s15_1, the smallest buffer, which adds 0.5 ns at
# the slow corner to every output, and the resizer kept it on the outputs it could not repair.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4
