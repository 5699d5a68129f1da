# wardrow: 3.3 V thick-oxide standard cells for IHP SG13G2.
#   make        build the library (GDS under build/)
#   make test   all checks (pytest: rule table, generator, kit DRC, kit LVS, tap check, planted faults)
#   make drc | lvs | taps | xor | logic | verilog | lef | char CORNER=.. [OUT=dir CELLS=".." BUILD=dir] | libs | charcheck | xcheck [CELLS=".." BUILD=dir] | bench | qor | peer-fixture | sizing | schmitt | schmittsweep | release VERSION=.. | check | render CELL=wr33_inv_1 | lsweep | leakage | datasheets [FF125=lib/wr33_ff_3p63v_125c.lib] | demo | flowutil | orfs DESIGN=gcd | clean
SHELL := /bin/bash
PYTHON3 ?= python3
# The Python .venv is made with: the versions whose code text, over which every Liberty's
# provenance digest is taken (wardrow/char/codetext.py), is tested the same
# (tests/test_provenance_python.py); another is refused in one line
PYTHON_LOWEST := 3.11
PYTHON_HIGHEST := 3.13
VENV := .venv
PY := $(VENV)/bin/python
# WARDROW_PARENT names this make ($(shell)'s parent): wardrow.proc makes every wardrow process that
# make starts die with make, even on SIGKILL, and take its tools with it. bash -c execs a simple
# command, so make is the parent; a recipe line that runs Python must stay a simple command.
export WARDROW_PARENT := $(shell echo $$PPID)
JOBS ?= 2
# char: OUT=<folder> for the Liberty (default lib), CELLS="a b" to characterize a subset,
# BUILD=<folder> for the work files (default build). Plain '=': a variable of the same name in the
# environment never redirects a committed view.
OUT = lib
CELLS =
BUILD = build

# Every kit script expands $PDK_ROOT/$PDK; the machine sets PDK=sky130A, so wardrow sets its own.
ifeq ($(origin PDK),command line)
  ifneq ($(PDK),ihp-sg13g2)
    $(error PDK=$(PDK): wardrow is built for PDK=ihp-sg13g2 only)
  endif
endif
override PDK := ihp-sg13g2
export PDK

PYTHON_VERSION := $(shell $(PYTHON3) -c 'import sys; print("%d.%d" % sys.version_info[:2])' 2>/dev/null)
ifneq ($(shell printf '%s\n' $(PYTHON_LOWEST) $(PYTHON_VERSION) $(PYTHON_HIGHEST) | sort -V | sed -n 2p),$(PYTHON_VERSION))
  $(error wardrow: error: PYTHON3=$(PYTHON3) is Python $(or $(PYTHON_VERSION),(none found)); wardrow needs Python $(PYTHON_LOWEST) to $(PYTHON_HIGHEST), e.g. make PYTHON3=python$(PYTHON_LOWEST))
endif
export JOBS

.PHONY: orfs orfs-given ff125-given all lib test release drc lvs taps xor logic verilog lef char check render lsweep leakage preflight clean demo flowutil libs charcheck xcheck bench qor peer-fixture sizing datasheets schmitt schmittsweep
all: lib

$(VENV)/.stamp: requirements.txt
	@$(PYTHON3) -m venv $(VENV) || { echo "wardrow: error: cannot create $(VENV) with $(PYTHON3)"; exit 2; }
	@$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt || { echo "wardrow: error: pip install -r requirements.txt failed"; exit 2; }
	@touch $@

preflight:
	@[[ "$(JOBS)" =~ ^[1-9][0-9]*$$ ]] || { echo "wardrow: error: JOBS=$(JOBS) is not a positive whole number" >&2; exit 2; }
	@$(PYTHON3) -m wardrow.env

lib: preflight $(VENV)/.stamp
	$(PY) -m wardrow build

# test: pytest-xdist, JOBS workers; tests that share a costly module fixture stay on one worker
# (tests/conftest.py), the costly are handed out first
test: preflight $(VENV)/.stamp
	$(PY) -m pytest -q -n $(JOBS) --dist loadgroup --durations=20 tests
	$(PY) -m wardrow.unmet check

# release: a tag v$(VERSION) and build/release/wardrow-$(VERSION).tar.gz of the views; refused
# while docs/unmet.md holds a row
release: preflight $(VENV)/.stamp
	@test -n "$(VERSION)" || { echo "wardrow: error: make release needs VERSION=<number>, e.g. VERSION=1.0" >&2; exit 2; }
	$(PY) -m wardrow.unmet release $(VERSION)

drc: preflight $(VENV)/.stamp
	$(PY) -m wardrow drc
lvs: preflight $(VENV)/.stamp
	$(PY) -m wardrow lvs --jobs $(JOBS)
taps: preflight $(VENV)/.stamp
	$(PY) -m wardrow taps
xor: preflight $(VENV)/.stamp
	$(PY) -m wardrow xor
logic: preflight $(VENV)/.stamp
	$(PY) -m wardrow logic --jobs $(JOBS)
verilog: preflight $(VENV)/.stamp
	$(PY) -m wardrow.views.verilog lib/wr33.v
lef: preflight $(VENV)/.stamp
	$(PY) -m wardrow.views.lef lib/wr33.lef
# Liberty: `make char CORNER=ff_3p63v_125c` (any corner by name, several allowed); `make libs`
# regenerates the committed corners; `make charcheck` re-simulates every arc and checks their integrity; `make bench` times one corner.
LIB_CORNERS := tt_3p30v_27c tt_3p30v_125c ss_2p97v_125c ff_3p63v_m40c
char: preflight $(VENV)/.stamp
	@test -n "$(CORNER)" || { echo "wardrow: error: make char needs CORNER=<name>, e.g. CORNER=tt_3p30v_27c" >&2; exit 2; }
	$(PY) -m wardrow.char.liberty $(CORNER) --out $(OUT) --build $(BUILD)/char $(if $(CELLS),--cells $(CELLS)) --jobs $(JOBS)
libs: preflight $(VENV)/.stamp
	$(PY) -m wardrow.char.liberty $(LIB_CORNERS) --out lib --jobs $(JOBS)
charcheck: preflight $(VENV)/.stamp
	$(PY) -m wardrow.char.recheck $(foreach c,$(LIB_CORNERS),lib/wr33_$(c).lib) --jobs $(JOBS) --build build/recheck
	$(PY) -m wardrow.char.integrity $(foreach c,$(LIB_CORNERS),lib/wr33_$(c).lib) --netlists build/recheck/extract
# xcheck: the committed Liberty against an independent simulation (wardrow/xcheck); one line per
# problem; CELLS="a b" and BUILD=<folder> as for char
xcheck: preflight $(VENV)/.stamp
	$(PY) -m wardrow.xcheck $(foreach c,$(LIB_CORNERS),lib/wr33_$(c).lib) --jobs $(JOBS) --build $(BUILD)/xcheck $(if $(CELLS),--cells $(CELLS))
bench: preflight $(VENV)/.stamp
	$(PY) -m wardrow.char.bench $(or $(CORNER),tt_3p30v_27c) --jobs 2 4
check: preflight $(VENV)/.stamp
	$(PY) -m wardrow check --jobs $(JOBS)
render: preflight $(VENV)/.stamp
	@test -n "$(CELL)" || { echo "wardrow: error: make render needs CELL=<cell>, e.g. CELL=wr33_inv_1" >&2; exit 2; }
	$(PY) -m wardrow render $(CELL) --png $(or $(PNG),build/$(CELL).png)
lsweep: preflight $(VENV)/.stamp
	$(PY) -m wardrow.char.lsweep build/lsweep docs/reports/l_sweep.md

# Datasheets: pages, pictures, docs/comparison.md and docs/library.md from the committed
# Liberty, LEF and CDL and the GDS just built; one-page PDFs into build/datasheets/. FF125=<Liberty>
# adds the fast-hot corner and writes everything under build/datasheets/ instead (docs/library.md).
datasheets: ff125-given lib
	$(PY) -m wardrow.datasheet --gds build/gds/wardrow33.gds $(if $(FF125),--ff125 $(FF125) --out build/datasheets/docs)

# before the library build, so a wrong FF125 costs no minutes
ff125-given:
	@test -z "$(FF125)" -o -f "$(FF125)" || { echo "wardrow: error: FF125=$(FF125): Liberty not found" >&2; exit 2; }

sizing: preflight $(VENV)/.stamp
	$(PY) -m wardrow.char.sizing docs/reports/sizing.md --jobs $(JOBS)
# Schmitt-trigger buffers: thresholds and hysteresis of the extracted cells at every corner against
# their limits (fails when one is out); the feedback-width sweep behind rules/template.csv feedback_ratio
schmitt: preflight $(VENV)/.stamp
	$(PY) -m wardrow.char.schmitt report docs/reports/schmitt.md --jobs $(JOBS)
schmittsweep: preflight $(VENV)/.stamp
	$(PY) -m wardrow.char.schmitt sweep docs/reports/schmitt_sweep.md --jobs $(JOBS)
leakage: preflight $(VENV)/.stamp
	$(PY) -m wardrow.char.leakreport docs/reports/leakage.md --jobs $(JOBS)

# QoR bench beside the peer: the peer's figures are copied, never retyped.
PEER_QOR ?= ../shared/peer_qor.csv
peer-fixture:
	@test -f $(PEER_QOR) || { echo "wardrow: error: $(PEER_QOR) missing"; exit 2; }
	mkdir -p tests/fixtures && cp $(PEER_QOR) tests/fixtures/peer_qor.csv.tmp && mv tests/fixtures/peer_qor.csv.tmp tests/fixtures/peer_qor.csv
qor: lib
	$(PY) -m wardrow.char.qor --jobs $(JOBS)

demo: lib
	$(PY) -m wardrow.flow ma_decode ma_counter allcells --timing docs/reports/demo_timing.md
flowutil: lib
	$(PY) -m wardrow.flow.utilreport docs/reports/flow_util.md

# OpenROAD-flow-scripts: ORFS's own DESIGN of the kit's platform run on platform/ with
# its PLATFORM line changed, and beside it on ihp-sg13g2; kit DRC, kit LVS, slow-corner timing.
# The report of gcd is docs/reports/orfs.md; of any other design build/orfs/<design>.md.
# ORFS_WORK: the work folder (default build/orfs); ORFS_REPORT: the report (plain '=', as OUT above).
DESIGN =
ORFS_WORK = build/orfs
ORFS_REPORT = $(if $(filter gcd,$(DESIGN)),docs/reports/orfs.md,$(ORFS_WORK)/$(DESIGN).md)
orfs: orfs-given lib
	$(PY) -m wardrow.orfs $(DESIGN) --report $(ORFS_REPORT) --work $(ORFS_WORK)

# before the library build, so a wrong DESIGN or a missing FLOW_HOME costs no minutes
orfs-given: preflight $(VENV)/.stamp
	$(PY) -m wardrow.orfs $(DESIGN) --check

clean:
	rm -rf build
