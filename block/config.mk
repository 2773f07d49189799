# ser16x4_lane: OpenROAD-flow-scripts configuration on the ihp-sg13g2 platform. IXSEL_BUILD names the
# folder with our built LEF, Liberty and GDS.
export DESIGN_NAME = ser16x4_lane
export DESIGN_NICKNAME = ser16x4_lane
export PLATFORM = ihp-sg13g2

BLOCK_DIR := $(dir $(DESIGN_CONFIG))
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)ser16x4_lane.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(BLOCK_DIR)ser16x4_lane.sdc
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)dont_touch.tcl

# Every cell of our Liberty has its LEF, so that no Liberty cell is left without a master. The site LEF
# comes first, because the double-height cells name its site.
IXSEL_CELLS = MUX2I_X1 TINV_X1 TBUF_X8
export ADDITIONAL_LEFS = $(IXSEL_BUILD)/lef/ixsel_sites.lef $(foreach cell,$(IXSEL_CELLS),$(IXSEL_BUILD)/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(IXSEL_BUILD)/lib/ixsel_tt.lib
export ADDITIONAL_GDS = $(foreach cell,$(IXSEL_CELLS),$(IXSEL_BUILD)/gds/$(cell).gds)

# rows for the double-height TBUF_X8, cut after the power grid wherever a stripe's via stack puts
# Metal2 on a VDD rail
export ADDITIONAL_SITES = ixsel_DoubleSite
export POST_PDN_TCL = $(BLOCK_DIR)post_pdn.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The core leaves room for the platform's TopMetal1 stripes.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 20 20 90 90
export PLACE_DENSITY = 0.6

# fixed seed of detailed routing
export OR_SEED = 1

# The platform reads LIB_FILES only, so ours are added to the kit's typical library.
export LIB_FILES = $(TYP_LIB_FILES) $(ADDITIONAL_LIBS)
