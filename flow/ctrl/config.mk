export DESIGN_NAME = ormex_ctrl
export DESIGN_NICKNAME = ormex_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(ORMEX_ROOT)/rtl/ormex_ctrl.sv
export SDC_FILE = $(ORMEX_ROOT)/flow/ctrl/ormex_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# the PDK's slowest and fastest sky130hd Liberty, no fast one goes above 1.95 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# room for two straps of the stock power grid each way
export DIE_AREA = 0 0 70 70
export CORE_AREA = 6 6 64 64
export PLACE_DENSITY = 0.35
