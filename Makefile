# opal-slice: `make` is the main job, `make test` the tests. Both install what is missing.
# Generators write only under build/; `make views` (a developer's step, never CI's) copies the
# built LEF views into lef/, which signoff's [[rebuilt]] compares with freshly built ones.

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PYTHONPATH := $(CURDIR)
# xschem and ngspice read the kit's setup through PDK (this machine's default names another kit)
export PDK := ihp-sg13g2
OPAL_JOBS ?= $(shell nproc)
export OPAL_JOBS

CELLS := opal_mux2_1 opal_tap
GDS   := $(CELLS:%=build/gds/%.gds)
NETS  := $(CELLS:%=build/xschem/%.spice)
LEFS  := $(CELLS:%=build/lef/%.lef) build/lef/opal_site.lef
SIGNOFF_CONFIG := signoff/opal.toml
REPORT := build/signoff/opal/report.json

.PHONY: all deps cells gds netlists lef build check-ties signoff reports test pytest pending \
        select-paths \
        views clean
.DELETE_ON_ERROR:

all: build signoff reports pending

deps: build/.deps
build/.deps: pyproject.toml
	@mkdir -p build
	$(PYTHON) -c "import klayout.db" 2>/dev/null || $(PYTHON) -m pip install -q klayout
	$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q pytest
	@for t in xschem klayout magic netgen ngspice signoff; do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t (see README, Set-up and use)"; exit 1; }; done
	@touch $@

# --- cells -------------------------------------------------------------------------------
PCELL_SRC := $(wildcard opal_slice/pcells/*.py) opal_slice/cells/frame.py opal_slice/template.py opal_slice/tech.py

build/gds/%.gds: opal_slice/cells/%.py $(PCELL_SRC) | build/.deps
	$(PYTHON) -m opal_slice.cells.$* build/gds

build/xschem/%.spice: xschem/%.sch xschem/%.sym opal_slice/views/xschem_export.py | build/.deps
	$(PYTHON) -m opal_slice.views.xschem_export -o build/xschem $*

build/lef/opal_site.lef: $(GDS) opal_slice/views/lef.py opal_slice/cells/table.py
	$(PYTHON) -m opal_slice.views.lef $(CELLS)

build/lef/%.lef: build/lef/opal_site.lef ;

# the kit's latch-up rules on each cell alone: every cell ties its own wells
check-ties: $(GDS)
	$(PYTHON) -m opal_slice.wellties $(GDS)

gds: $(GDS)
netlists: $(NETS)
lef: $(LEFS)
cells build: gds netlists lef

# --- sign-off and reports ----------------------------------------------------------------
# signoff empties build/signoff/opal/ on every run: everything after it reads this run's report.
signoff: build
	signoff run $(SIGNOFF_CONFIG)

$(REPORT):
	@echo "no signoff report at $(REPORT): run 'make signoff' first"; exit 1

reports: $(REPORT)
	$(PYTHON) -m opal_slice.compare.area --report $(REPORT) --out build/reports/comparison.md

# second review, case 4: the two select paths behind each output edge of opal_mux2_1
select-paths: build
	signoff extract $(SIGNOFF_CONFIG) opal_mux2_1
	@mkdir -p build/cases/select_paths
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/cases/select_paths/
	cd build/cases/select_paths && ngspice -b $(CURDIR)/benches/select_paths.sp | grep '^tpd'

pending:
	@echo "--- signoff/pending: what is not met yet ---"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

pytest: build
	$(PYTHON) -m pytest -q tests --ignore=tests/after_signoff

test: build pytest check-ties signoff reports
	$(PYTHON) -m pytest -q tests/after_signoff
	@test -z "$$(git status --porcelain lef docs doc)" || \
	  { git status --porcelain lef docs doc; echo "the build changed committed files"; exit 1; }
	@$(MAKE) --no-print-directory pending

# --- developer's steps -------------------------------------------------------------------
views: build reports
	cp build/lef/*.lef lef/
	cp build/reports/comparison.md docs/comparison.md

clean:
	rm -rf build
