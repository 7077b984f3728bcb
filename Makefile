# Skald -- balanced dual-rail QDI cells for IHP SG13G2.
#   make          set up the Hdl21 venv and build every cell and every view into build/
#   make test     the CI check (what .ci/run calls)
#   make views    copy the regenerated LEF, Liberty and Verilog over the committed ones
# Needs the kit at $(PDK_ROOT)/ihp-sg13g2 and the tools named in README.md.

PYTHON ?= python3
JOBS   ?= 2
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

.PHONY: all venv cells views-build views test clean flow

all: venv views-build

venv: .venv-hdl/.skald-hdl-stamp
.venv-hdl/.skald-hdl-stamp: hdl/requirements.txt hdl/setup_venv.sh
	bash hdl/setup_venv.sh

cells: venv
	$(PYTHON) -m skald.build

# every view: layout, netlists, LEF, extraction, characterization, Liberty, Verilog
views-build: venv
	$(PYTHON) -m skald.views --out build --workers $(JOBS)

views: views-build
	$(PYTHON) -m skald.views --out build --install

flow: views-build
	$(PYTHON) -m skald.flow --out build/flow

test: venv
	$(PYTHON) -m skald.ci --workers $(JOBS)

clean:
	rm -rf build
