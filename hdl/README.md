# hdl/ — Skald cell schematics (Hdl21)

Schematics are Hdl21 modules in `skald_cells.py` (one per cell, built from
`ihp_hdl21.primitives.LV_NMOS/LV_PMOS`, sizes in µm as named constants at the top).
They are written independently of the layout generator.

## Set up (once; idempotent)

    bash hdl/setup_venv.sh          # .venv-hdl at the repo root, Python 3.11, from hdl/requirements.txt
    FORCE=1 bash hdl/setup_venv.sh  # reinstall

`requirements.txt` pins hdl21, ihp-hdl21, vlsirtools 7.0.0 (all served on PyPI as named)
and every dependency at the version that resolved. A stamp file in `.venv-hdl` records
the Python version and the hash of requirements.txt; the script skips when both match.

## Netlists

    .venv-hdl/bin/python hdl/netlist.py --cell skald_c2_1 --fmt cdl   -o build/skald_c2_1.cdl    # M-lines, for kit LVS
    .venv-hdl/bin/python hdl/netlist.py --cell skald_c2_1 --fmt spice -o build/skald_c2_1.spice  # X-lines, for ngspice
    .venv-hdl/bin/python hdl/netlist.py --cell skald_c2_1 --fmt hdl21   # Hdl21's own h.netlist output, for comparison
    .venv-hdl/bin/python hdl/netlist.py --list

Hdl21 7.0.0 writes only X-lines and has no CDL format, so `cdl` and `spice` come from
the plain writer `skald/spice_writer.py`, fed by a description walked out of the Hdl21
module. The spice format adds the kit's schematic ad/as/pd/ps (as
`libs.ref/sg13g2_stdcell/spice` does; equal to the model's own defaults at ng=1).

## JSON snapshot (no venv needed)

`hdl/cells.json` is the same description as JSON; it is committed.

    .venv-hdl/bin/python hdl/netlist.py --dump-json   # regenerate after editing skald_cells.py
    .venv-hdl/bin/python hdl/netlist.py --check       # exit 1 if cells.json is stale
    python3 -m skald.spice_writer --cell skald_c2_1 --fmt cdl -o build/skald_c2_1.cdl

Both routes write byte-identical netlists. `hdl/netlist.py` run without Hdl21 falls back
to the snapshot (it says so on stderr). Unknown cell: message naming the known cells,
exit 2. Output goes to a temp file and is renamed, so it is never half-written.

## Simulate (ngspice 45, IHP PSP via OSDI)

In a run folder: copy `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit`, append
`set num_threads=1`, `export PDK_ROOT PDK=ihp-sg13g2 OMP_NUM_THREADS=1`; the deck uses
`.lib cornerMOSlv.lib mos_tt` and `.include skald_c2_1.spice`. The unit tests hold no
bench of a library cell: CI's step postlayout simulates every logic cell's extraction
against its Verilog model, and step lvs holds the layout to this schematic.
`hdl/netlist.py --check` (CI's step hdl) also holds, for every cell, the fallback
writer's netlists to those written from Hdl21 and Hdl21's own netlister to the walked
description; `tests/test_netlist.py` tests those checks on a made-up cell.
