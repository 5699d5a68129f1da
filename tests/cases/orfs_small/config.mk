# ORFS design config of the small wardrow test design (tests/test_orfs.py); run with
# PLATFORM_DIR=<project>/platform. Written as ORFS's own designs are.
export DESIGN_NAME = orfs_small
export PLATFORM    = wardrow

export VERILOG_FILES = $(dir $(DESIGN_CONFIG))orfs_small.v
export SDC_FILE      = $(dir $(DESIGN_CONFIG))constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.65
