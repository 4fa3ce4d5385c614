# OpenROAD-flow-scripts configuration of the showcase block
# PROJECT is the project's root, which `make block` passes in.
export DESIGN_NAME = showcase
export DESIGN_NICKNAME = showcase
export PLATFORM = ihp-sg13g2

# Structural netlist, used as it is
export SYNTH_NETLIST_FILES = $(PROJECT)/blocks/showcase/showcase.v
export SDC_FILE = $(PROJECT)/blocks/showcase/showcase.sdc

# Copies of the freshly built LEF and GDS, and the committed Liberty
export ADDITIONAL_LEFS = $(sort $(wildcard $(PROJECT)/build/block/cells/*.lef))
export ADDITIONAL_GDS = $(sort $(wildcard $(PROJECT)/build/block/cells/*.gds))
export ADDITIONAL_LIBS = $(PROJECT)/lib/dyn_tt_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(PROJECT)/lib/dyn_tt_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(PROJECT)/lib/dyn_ss_1p08V_125C.lib

# Die and core, the smallest that the platform's power grid takes
export DIE_AREA = 0 0 160 160
export CORE_AREA = 30 30 130 130
export PLACE_DENSITY = 0.60

# Fill cells alone, because the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One clock tree, without insertion delay
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -clk_nets clk

# One thread a tool, and a fixed seed
export NUM_CORES = 1
export OR_SEED = 1
