# Channel logic on sky130hd
export DESIGN_NAME = huiband_logic
export DESIGN_NICKNAME = huiband_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(HUIBAND_ROOT)/rtl/huiband_logic.sv $(HUIBAND_ROOT)/rtl/huiband_clock.sv $(HUIBAND_ROOT)/rtl/huiband_window.sv
export SDC_FILE = $(HUIBAND_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# repair at both sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.5
