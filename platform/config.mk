# wardrow: an OpenROAD-flow-scripts platform for the wardrow 3.3 V standard cells on IHP SG13G2
# (thick-oxide sg13_hv_nmos / sg13_hv_pmos, row 5.88 um, site wr33site 0.48 um).
#
# A design written for ORFS's ihp-sg13g2 platform runs here with `export PLATFORM = wardrow` in
# its config.mk and PLATFORM_DIR=<this folder> given to make (scripts/variables.mk takes
# PLATFORM_DIR as it is when set; the name alone would be looked up under $FLOW_HOME/platforms).
# Nothing of the kit or of ORFS is copied here: the tech LEF, the KLayout tech and layer map and
# the OpenRCX rules are read from $PDK_ROOT/ihp-sg13g2 at run time; the cells' views are the
# project's own (lib/, cells/, and build/gds/wardrow33.gds built by `make` in the project).
export PROCESS = 130

WARDROW_HOME := $(abspath $(PLATFORM_DIR)/..)
WARDROW_KIT := $(PDK_ROOT)/ihp-sg13g2

ifeq ($(strip $(PDK_ROOT)),)
  $(error wardrow platform: PDK_ROOT is not set (the folder that holds ihp-sg13g2))
endif
ifeq ($(wildcard $(WARDROW_KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef),)
  $(error wardrow platform: kit ihp-sg13g2 not found under PDK_ROOT=$(PDK_ROOT))
endif

#-----------------------------------------------------
# Tech/Libs
# ----------------------------------------------------
export TECH_LEF ?= $(WARDROW_KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF ?= $(WARDROW_HOME)/lib/wr33.lef

# Liberty corners (OpenSTA corner names for CORNERS="slow typ fast"; a tt 125 C corner is in
# lib/ too). One corner drives synthesis and repair: the slow one, as in the project's own flow.
export SLOW_LIB_FILES ?= $(WARDROW_HOME)/lib/wr33_ss_2p97v_125c.lib $(ADDITIONAL_SLOW_LIBS)
export TYP_LIB_FILES ?= $(WARDROW_HOME)/lib/wr33_tt_3p30v_27c.lib $(ADDITIONAL_TYP_LIBS)
export FAST_LIB_FILES ?= $(WARDROW_HOME)/lib/wr33_ff_3p63v_m40c.lib $(ADDITIONAL_FAST_LIBS)
export LIB_FILES ?= $(SLOW_LIB_FILES)

# The library GDS is built, never committed: `make` in the project writes it (WARDROW_GDS names
# another build of it, e.g. the tests' own).
WARDROW_GDS ?= $(WARDROW_HOME)/build/gds/wardrow33.gds
ifeq ($(wildcard $(WARDROW_GDS)),)
  $(error wardrow platform: $(WARDROW_GDS) missing: run `make` in $(WARDROW_HOME))
endif
export GDS_FILES ?= $(WARDROW_GDS) $(ADDITIONAL_GDS)

# Never picked by synthesis or the resizer: the Schmitt-trigger buffers (an input conditioner;
# to a synthesis tool only a slower buffer) and the stand-alone tap (every cell carries its own).
export DONT_USE_CELLS += wr33_schmitt_1 wr33_schmitt_2 wr33_tap

export FILL_CELLS ?= wr33_fill_1 wr33_fill_2 wr33_fill_4

# -----------------------------------------------------
#  Yosys
#  ----------------------------------------------------
export TIEHI_CELL_AND_PORT = wr33_tiehi Y
export TIELO_CELL_AND_PORT = wr33_tielo Y
export MIN_BUF_CELL_AND_PORTS = wr33_buf_2 A Y

# Flip-flops: plain dfflibmap (ORFS's default) onto wr33_dfrbp; a flop without reset is
# legalized onto it with RESET_B tied inactive (a tie-high cell). No latch, clock-gate or adder
# cells: no LATCH_MAP_FILE, CLKGATE_MAP_FILE or ADDER_MAP_FILE.

# ABC's driver and load: the smallest buffer, and four inv_1 inputs (8 fF each at ss 2.97 V 125 C)
export ABC_DRIVER_CELL = wr33_buf_2
export ABC_LOAD_IN_FF = 32
# ABC's delay target in ps from the SDC (the Liberty's time unit is 1 ns)
ifeq ($(origin ABC_CLOCK_PERIOD_IN_PS), undefined)
  ifneq ($(wildcard $(SDC_FILE)),)
    export ABC_CLOCK_PERIOD_IN_PS ?= $(shell sed -nE "s/^set clk_period (.+)|.* -period (.+) .*/\1\2/p" $(SDC_FILE) | head -1 | awk '{print $$1*1000}')
  endif
endif

#--------------------------------------------------------
# Floorplan
# -------------------------------------------------------
export PLACE_SITE = wr33site

export IO_PLACER_H ?= Metal3
export IO_PLACER_V ?= Metal2

# Core ring and straps on TopMetal1/2 around the core (pdn.tcl), followpins at the cells' rail width
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export CORE_MARGIN ?= 17.5

# No TAPCELL_TCL: every cell carries its own pSD substrate tap and n-well tap, so the tapcell
# step only cuts the rows (ORFS's scripts/tapcell.tcl without TAPCELL_TCL).

export MACRO_PLACE_HALO ?= 40 40

#---------------------------------------------------------
# Place
# --------------------------------------------------------
export PLACE_DENSITY ?= 0.65

# ---------------------------------------------------------
#  Route
# ---------------------------------------------------------
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5

# ---------------------------------------------------------
#  Layout, extraction, checks
# ---------------------------------------------------------
# KLayout technology and layer map of the kit. ORFS looks for map files under
# $FLOW_HOME/platforms/$(PLATFORM) only, so the map is named here for the GDS merge.
export KLAYOUT_TECH_FILE = $(WARDROW_KIT)/libs.tech/klayout/tech/sg13g2.lyt
export GDS_LAYER_MAP = $(WARDROW_KIT)/libs.tech/klayout/tech/sg13g2.map

# Metal density fill (USE_FILL=1): the rules of ORFS's ihp-sg13g2 platform, read where installed
export FILL_CONFIG ?= $(FLOW_HOME)/platforms/ihp-sg13g2/fill.json

# OpenRCX rules of the kit
export RCX_RULES = $(WARDROW_KIT)/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules

export PWR_NETS_VOLTAGES ?= VDD 3.3
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1

# LVS netlist masters: the hand-written CDL of every cell. ORFS's own `make drc` / `make lvs`
# have no deck here: run the kit's run_drc.py (--no_density) and run_lvs.py (deep) on
# 6_final.gds (`make orfs` in the project does).
export CDL_FILE ?= $(sort $(wildcard $(WARDROW_HOME)/cells/*/*.cdl))
