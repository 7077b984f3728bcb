# Skald

Balanced dual-rail, quasi-delay-insensitive (QDI) standard cells and shuttle test
structures for IHP SG13G2, with proof of how fast they cycle after extraction.
Everything is Python 3.11: layout with `klayout.db`, schematics in Hdl21 with
ihp-hdl21, simulations in ngspice, place and route in OpenROAD (ORFS).

This first slice carries one cell all the way: `skald_c2` (static Muller C-element with
a weak keeper) and `skald_fill_1` (the template's fill), from stick file and Hdl21
module through DRC, LVS, extraction, characterization, Liberty/LEF/Verilog and a routed
block.

## Two commands, on a fresh machine

    make            # sets up the machine and builds every cell and view into build/
    make test       # the CI check; .ci/run calls exactly this

Both first run `tools/setup.sh`: it looks up every tool the project runs on PATH
(make, git, tclsh, KLayout, Magic, ngspice, Icarus Verilog, Yosys, OpenROAD, OpenSTA),
installs the missing ones that Debian packages with `apt-get` (after `apt-get update`),
names any tool still missing (OpenROAD and OpenSTA are not Debian packages) and stops;
it checks that `$FLOW_HOME` holds ORFS and `$PDK_ROOT/ihp-sg13g2` the kit (default
`/opt/pdk`; no kit says `nokit`); then it makes the project's venv `.venv` from
`requirements.txt` and the Hdl21 venv `.venv-hdl` from `hdl/requirements.txt`, both
pinned, with Python 3.11. Everything Skald runs in Python runs in `.venv`; the kit's
`run_drc.py` and `run_lvs.py` run in `$PYTHON_EXE` when it is set, else in `.venv` too
(it pins klayout). Nothing needs to be installed by hand. `make views` copies the
regenerated LEF, Liberty and Verilog over the committed ones in `lef/`, `lib/` and
`verilog/`.

## Layout of the repository

| path | what |
|---|---|
| `cells/*.stick` | one stick file per cell (format: `docs/stick_format.md`) |
| `hdl/skald_cells.py` | one Hdl21 module per cell: the schematic, written apart from the layout |
| `skald/template.py`, `docs/template.md` | the row template: 5.04 um rows, `SkaldSite`, rails, cage, NWell edge, taps |
| `skald/stick.py`, `skald/layout.py` | stick reader and stick-to-layout generator (klayout.db) |
| `skald/spice_writer.py`, `hdl/netlist.py` | CDL (M-lines, for LVS) and ngspice netlists from the Hdl21 modules |
| `skald/drc.py`, `skald/lvs.py` | the kit's `run_drc.py --no_density` and `run_lvs.py --run_mode=deep`, verdicts read from reports and logs |
| `skald/pex.py` | Magic extraction (C mode) |
| `skald/char/`, `skald/liberty.py`, `skald/verilog_model.py` | ngspice characterization, Liberty (NLDM, statetable), Verilog with specify |
| `skald/lef.py` | LEF abstracts from the layout (pins are their pin shapes; other metal and the compartment's Metal2 are OBS) and their check against the layout |
| `skald/cage.py` | the Metal2 cage check on every cell, array and routed block |
| `skald/flow.py`, `flow/` | ORFS place and route of a block of our cells, DRC and LVS of its merged GDS |
| `spec.toml`, `skald/spec.py` | the spec values (corners, RC pairing, block SDC, derates, limits, table indices, thresholds) and the check that every consumer uses them (`python3 -m skald.spec --cases`) |
| `skald/sta.py` | OpenSTA scripts written from `spec.toml`, and the verdict read from OpenSTA's output |
| `skald/libcheck/` | the independent check of every Liberty entry (kit-inverter drivers, our cells as loads, ngspice against OpenSTA), written apart from `skald/char` |
| `skald/gates.py`, `tests/cases/gates/` | every gate CI applies, with committed cases just past and just inside each limit |
| `tools/setup.sh`, `requirements.txt` | fresh-machine set-up: tools, `.venv`, `.venv-hdl` |
| `skald/ci.py` | the CI steps, their checks and wall times |
| `lef/`, `lib/`, `verilog/` | committed views (CI checks they equal the regenerated ones) |
| `UNMET.md` | the one list of figures not yet met |
| `tests/cases/` | inputs we wrote; `tests/fixtures/` files taken from elsewhere |

## Packages
Our own Python packages (klayout, pytest and their dependencies) are pinned in
`requirements.txt` and live in `.venv`. Hdl21, ihp-hdl21 and vlsirtools 7.0.0 are served
on PyPI under those names and are pinned in `hdl/requirements.txt` (with their
dependencies); they live in `.venv-hdl`, made by `hdl/setup_venv.sh` (called by
`tools/setup.sh`). Hdl21 has no CDL writer and writes X-lines only, so the netlists are
written from the Hdl21 modules by our plain writer (`skald/spice_writer.py`), which also
works from the committed snapshot `hdl/cells.json` when the venv is absent.

## Spec values
`spec.toml` holds the values the spec and the library set: each corner (model section,
supply, temperature, Liberty name, the kit Liberty it is compared with, its RC pairing),
the RC corner (Magic's nominal `ngspice()` style and ORFS's one RCX rules file: the kit
offers no RC corner to ORFS, so both built corners pair with the nominal one), the block's
SDC, derates (none: 1.0), limits (max_transition, max_capacitance), table indices and
thresholds. The characterizer, the views, the STA scripts and the flow read it; CI's
`spec` step compares it with what is really used (both Liberty files, the SDC, config.mk
and the platform config, the STA scripts, the decks, the extraction script, the routed
run's SDC) and runs one case per value that changes it and must be caught.

## Leakage convention
Every `leakage_power` and `cell_leakage_power` is the power the VDD rail supplies in a DC
state, VDD x I(VDD); current drawn through the input pins is the driving cells' and is not
counted (the Liberty comment says so).

## What CI checks (`make test` -> `python3 -m skald.ci`)
Steps run two at a time, each in its own folder under `build/ci/`, ngspice on one thread:
kit and tools present; every view rebuilt from source; kit DRC (`--no_density`, zero items,
every deck log completed) on each cell and on a 2-row abutment array (second row flipped,
fills between); kit LVS (deep mode, verdict from the log) of the cell and the array against
the Hdl21 CDL, and a stated no-logic check of the fill; the Metal2 cage of every cell, of
the array and of the routed block; Magic extraction, the extracted cell against the Verilog
model on a stimulus that visits every input transition at typical and slow, with extracted
delays beside schematic and sg13g2_and2_1 (`docs/reports/skald_c2_delays.md` is a copy of
one run's report); committed LEF (checked against the layout too), Liberty and Verilog
against the regenerated ones and one arc's delay and transition re-simulated; the
independent check of the committed Liberty (`skald.libcheck`: every arc and table point
through kit-inverter drivers and real loads, ngspice against OpenSTA; capacitance by
charge; leakage by DC operating point; damaged copies: a table doubled, rise/fall swapped,
timing sense flipped, a range's min and max swapped, each caught); OpenSTA on the Liberty
with constraints from `spec.toml`; the spec comparison with its one-value cases; an ORFS
block of our cells with DRC, LVS, STA and cage of its merged GDS; XOR against every kit
cell; damaged copies (spacing cut, only contact removed, inner node cut, inputs swapped,
LEF pin moved, LEF pin grown, cage post removed, cage bar shortened, Liberty delay halved,
kit cell against itself) each caught; every gate's cases just past and just inside its
limit (`skald.gates`); a missing kit says `nokit`; the unit tests. It prints each step's
result and wall time, then `UNMET.md`.
A clean clone (`env -i HOME=$(mktemp -d) ...`, nothing installed by hand, no
`$PYTHON_EXE`) took 4.2 minutes on 2 cores, including 0.6 minutes of set-up (December 2026).
