# Skald -- balanced dual-rail QDI cells for IHP SG13G2.
#   make          set up the machine (tools/setup.sh: tools, .venv, .venv-hdl) and build
#                 every cell and every view into build/; again, only the cells whose
#                 stick file, definition, template, Hdl21 module or view code changed
#                 (skald.stamps), and the library files
#   make test     the CI check (what .ci/run calls)
#   make views    copy the regenerated LEF, Liberty and Verilog over the committed ones
#   make report   the comparison with the kit cells, into docs/reports/cells_vs_kit.md
#   make rings    the self-timed ring: its layout checked and extracted, the proof (model
#                 against ngspice, typ and slow, schematic, extracted cells, extracted ring),
#                 into docs/reports/rings.md (docs/rings.md); what CI's step rings runs
#   make montecarlo  per-device mismatch, 200 samples, fixed seed: SecLib's metric of
#                 skald_san2_1 (extracted) beside a WDDL AND of kit cells, into
#                 docs/reports/montecarlo.md (skald.montecarlo); CI's step balance runs
#                 the same command with 3 samples and parses its report
#   make bench    the characterization's CPU seconds per table point and for the library,
#                 beside the committed figure of the old way (docs/reports/bench_before.json),
#                 into docs/reports/bench.md (skald.char.bench); it reports, never gates
# Needs the kit at $(PDK_ROOT)/ihp-sg13g2 and the tools named in README.md.

# the project's own venv (.venv, requirements.txt), made by tools/setup.sh
PYTHON := $(CURDIR)/.venv/bin/python
# parallel runs: the cores this make may use (nproc counts a taskset's own; it also
# obeys OMP_NUM_THREADS, which is 1 here for ngspice, so that is taken out for it)
JOBS   ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
# progress lines as each cell finishes, also when the output goes to a file
export PYTHONUNBUFFERED := 1
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: jobs all setup venv cells views-build views test clean flow block report rings montecarlo bench

all: setup views-build

# tools on PATH (apt-get for the missing Debian ones), .venv and .venv-hdl
setup:
	bash tools/setup.sh
venv: setup

cells: setup
	$(PYTHON) -m skald.build

# every view: layout, netlists, LEF, extraction, characterization, Liberty, Verilog
views-build: setup
	$(PYTHON) -m skald.views --out build --workers $(JOBS)

views: views-build
	$(PYTHON) -m skald.views --out build --install

# the routed block's netlist, from the cell definitions
block: setup
	$(PYTHON) -m skald.block

report: views-build
	$(PYTHON) -m skald.compare --views build --out build/compare --workers $(JOBS) \
	    --report docs/reports/cells_vs_kit.md

rings: views-build
	$(PYTHON) -m skald.ring --views build --out build/rings --workers $(JOBS) --layout \
	    --report docs/reports/rings.md

# the cell is named here (data for the run); skald/ names none
MC_CELL    ?= skald_san2_1
MC_SAMPLES ?= 200
MC_SEED    ?= 1
montecarlo: views-build
	$(PYTHON) -m skald.montecarlo --views build --out build/montecarlo --cell $(MC_CELL) \
	    --samples $(MC_SAMPLES) --seed $(MC_SEED) --workers $(JOBS) --report docs/reports/montecarlo.md

bench: views-build
	$(PYTHON) -m skald.char.bench --views build --out build/bench --workers $(JOBS) \
	    --before docs/reports/bench_before.json --json build/bench.json --report docs/reports/bench.md

flow: views-build
	$(PYTHON) -m skald.flow --out build/flow

# the count of parallel runs make uses (JOBS)
jobs:
	@echo $(JOBS)

test: setup
	$(PYTHON) -m skald.ci --workers $(JOBS)

clean:
	rm -rf build
