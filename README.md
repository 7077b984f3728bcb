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

    make            # sets up .venv-hdl (Hdl21) and builds every cell and view into build/
    make test       # the CI check; .ci/run calls exactly this

Both need the kit at `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) and, on PATH, KLayout
(with its Python module in `python3` or `$PYTHON_EXE`), Magic, ngspice 45, Icarus Verilog,
OpenROAD/OpenSTA and Yosys, and ORFS at `$FLOW_HOME`. A test that finds no kit fails with
`nokit` in its message. `make views` copies the regenerated LEF, Liberty and Verilog over
the committed ones in `lef/`, `lib/` and `verilog/`.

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
| `skald/lef.py` | LEF abstracts from the layout |
| `skald/flow.py`, `flow/` | ORFS place and route of a block of our cells, DRC and LVS of its merged GDS |
| `skald/ci.py` | the CI steps, their checks and wall times |
| `lef/`, `lib/`, `verilog/` | committed views (CI checks they equal the regenerated ones) |
| `UNMET.md` | the one list of figures not yet met |
| `tests/cases/` | inputs we wrote; `tests/fixtures/` files taken from elsewhere |

## Packages
Hdl21, ihp-hdl21 and vlsirtools 7.0.0 are served on PyPI under those names and are
pinned in `hdl/requirements.txt` (with their dependencies); they live in `.venv-hdl`,
made by `hdl/setup_venv.sh`. Hdl21 has no CDL writer and writes X-lines only, so the
netlists are written from the Hdl21 modules by our plain writer (`skald/spice_writer.py`),
which also works from the committed snapshot `hdl/cells.json` when the venv is absent.

## What CI checks (`make test` -> `python3 -m skald.ci`)
Steps run two at a time, each in its own folder under `build/ci/`, ngspice on one thread:
kit and tools present; every view rebuilt from source; kit DRC (`--no_density`, zero items,
every deck log completed) on each cell and on a 2-row abutment array (second row flipped,
fills between); kit LVS (deep mode, verdict from the log) of the cell and the array against
the Hdl21 CDL, and a stated no-logic check of the fill; Magic extraction, the extracted
cell against the Verilog model on a stimulus that visits every input transition at typical
and slow, with extracted delays beside schematic and sg13g2_and2_1
(`docs/reports/skald_c2_delays.md` is a copy of one run's report); committed LEF, Liberty and
Verilog against the regenerated ones and one arc re-simulated; OpenSTA on the Liberty; an
ORFS block of our cells with DRC and LVS of its merged GDS; XOR against every kit cell;
damaged copies (spacing cut, only contact removed, inner node cut, inputs swapped, LEF pin
moved, Liberty delay halved, kit cell against itself) each caught; a missing kit says
`nokit`; the unit tests. It prints each step's result and wall time, then `UNMET.md`.
A clean clone took 5.9 minutes on 2 cores (December 2026).
