# Skald block: every cell with logic (skald.block writes it from cells/*.toml), on the Skald platform copy.
# Run through `python3 -m skald.flow --out build/flow`, which builds the
# platform copy (PLATFORM_DIR) and passes it on the make command line.
export DESIGN_NAME = skald_block
export PLATFORM    = ihp-sg13g2

FLOW_DESIGN_DIR := $(dir $(lastword $(MAKEFILE_LIST)))

# Structural netlist: synthesis only copies it.
export SYNTH_NETLIST_FILES = $(FLOW_DESIGN_DIR)skald_block.v
export VERILOG_FILES       = $(FLOW_DESIGN_DIR)skald_block.v
export SDC_FILE            = $(FLOW_DESIGN_DIR)skald_block.sdc

# Die and core on the 3.36 um grid (lcm of the 0.48 site / M2 pitch and the
# 0.42 M1/M3 pitch), so that every row and track lines up with the cells.
# Core 110.88 x 60.48 um = 12 rows of 5.04 um x 231 sites, wide enough for the
# TopMetal1/TopMetal2 stripes and for two 39.84 um dual-rail cells side by side in a
# row with room for the rest (the cells' and taps' share of it: flow/README.md, with
# the run that measured it); 20.16 um margin holds the TopMetal power ring.
export DIE_AREA  = 0 0 151.2 100.8
export CORE_AREA = 20.16 20.16 131.04 80.64

export PLACE_DENSITY = 0.40
export OR_SEED = 42
