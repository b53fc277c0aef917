# -----------------------------------------------------------------------------
# config.mk: OpenROAD-flow-scripts configuration of the routed block
# -----------------------------------------------------------------------------
# PLATFORM_DIR is a copy of the ihp-sg13g2 platform (build/platform) with the library added.
export DESIGN_NAME = ensteer_block
export DESIGN_NICKNAME = ensteer_block
export PLATFORM = ihp-sg13g2

export SYNTH_NETLIST_FILES = $(ENSTEER_ROOT)/block/ensteer_block.v
export SDC_FILE = $(ENSTEER_ROOT)/block/constraint.sdc

export ADDITIONAL_LEFS = $(ENSTEER_ROOT)/build/lef/mcml_buf_1.lef $(ENSTEER_ROOT)/build/lef/mcml_and2_1.lef \
                        $(ENSTEER_ROOT)/build/lef/mcml_dlat_1.lef $(ENSTEER_ROOT)/build/lef/mcml_c2m_1.lef \
                        $(ENSTEER_ROOT)/build/lef/mcml_m2c_1.lef
export ADDITIONAL_TYP_LIBS = $(ENSTEER_ROOT)/build/lib/ensteer_mcml_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ENSTEER_ROOT)/build/lib/ensteer_mcml_slow_1p08V_125C.lib
export ADDITIONAL_GDS = $(ENSTEER_ROOT)/build/gds/mcml_buf_1.gds $(ENSTEER_ROOT)/build/gds/mcml_and2_1.gds \
                       $(ENSTEER_ROOT)/build/gds/mcml_dlat_1.gds $(ENSTEER_ROOT)/build/gds/mcml_c2m_1.gds \
                       $(ENSTEER_ROOT)/build/gds/mcml_m2c_1.gds

# The kit's power ring wants a core of 100 um or more, 20 um inside the die; the core's
# rows hold the 194.9 um cluster of MCML cells, converters and their kit neighbours.
export DIE_AREA = 0 0 260 160
export CORE_AREA = 20 20 240 140

# Bias and MCML nets are never buffered: no port buffering, and dont_touch on every MCML
# net (block/place_mcml.tcl) keeps repair_design and repair_timing off them (DR-3).
export DONT_BUFFER_PORTS = 1
export POST_FLOORPLAN_TCL = $(ENSTEER_ROOT)/block/place_mcml.tcl

export PLACE_DENSITY = 0.30
export USE_FILL = 1
export OR_SEED = 1
