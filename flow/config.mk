export DESIGN_NAME = tournel_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(TOURNEL_ROOT)/rtl/tournel_ctrl.sv
export SDC_FILE = $(TOURNEL_ROOT)/flow/tournel_ctrl.sdc

# the stock flow repairs one corner unless given both. the kit's slowest and fastest at the channel's range:
# ss -40 C 1.60 V (at 1.6 V the cold ss cell is the slower: buf_8 into 1 pF 2.64 ns, 1.92 at 100 C) and
# ff -40 C 1.95 V, the fastest the kit ships, short of the channel's 1.98 V
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# from CORE_UTILIZATION alone the die is 20 um wide and the met4 straps stop pdn (PDN-0185)
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70

export HOLD_SLACK_MARGIN = 0.1

# the flow's one seed, detailed routing's
export OR_SEED = 1
