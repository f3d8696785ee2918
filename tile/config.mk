TILE_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(TILE_DIR)))

export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(ROOT_DIR)/build/platform
export WORK_HOME = $(ROOT_DIR)/build/tile

export DESIGN_NAME = tile
export DESIGN_NICKNAME = tile
export VERILOG_FILES = $(TILE_DIR)/tile.v
export SDC_FILE = $(TILE_DIR)/constraint.sdc

# the netlist is built from row cells already, so yosys is skipped and nothing is remapped
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)

export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2.88
export PLACE_DENSITY = 0.55

# timing-driven placement removes the written buffers and port buffering adds others, so both are off
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1

export OR_SEED = 7
export USE_FILL = 0
