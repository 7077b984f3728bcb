"""Build the physical views of every Skald cell from source.

    python3 -m skald.build [--out build] [CELL ...]

For each cells/<cell>.stick: build/cells/<cell>/<cell>.gds (layout),
<cell>.cdl (LVS schematic, M-lines) and <cell>.spice (ngspice schematic).
Then the library views: build/gds/skald.gds (every cell) and build/lef/skald.lef.
The schematics come from hdl/skald_cells.py through .venv-hdl when it exists,
else from the committed snapshot hdl/cells.json (said on stderr).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import cells as D
from . import lef as leflib
from .layout import build as draw, new_layout, write_atomic
from .stick import StickError, parse
from .tool import ToolError, run as run_tool

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"
VENV_PY = ROOT / ".venv-hdl" / "bin" / "python"


def all_cells() -> list[str]:
    """Every cell of the library (each cells/<cell>.toml, docs/cell_definition.md)."""
    return D.names()


def stick_path(cell: str) -> Path:
    p = CELLS_DIR / f"{cell}.stick"
    if not p.is_file():
        raise SystemExit(f"error: no stick file for cell {cell!r} at {p} "
                         f"(known: {', '.join(all_cells())})")
    return p


def write_netlist(cell: str, fmt: str, out: Path, schematics=None):
    """A cell's netlist (fmt cdl or spice) into ``out``: from ``schematics`` (the
    description of every cell, schematics()) when given, else from a run of its own."""
    out.parent.mkdir(parents=True, exist_ok=True)
    if schematics is not None:
        from . import spice_writer as sw
        sw.write_atomic(out, sw.render(schematics.get(cell), fmt))
        return
    if VENV_PY.exists():
        cmd = [str(VENV_PY), str(ROOT / "hdl" / "netlist.py"), "--cell", cell, "--fmt", fmt, "-o", str(out)]
    else:
        print(f"note: {VENV_PY} missing; {cell}.{fmt} written from hdl/cells.json", file=sys.stderr)
        cmd = [sys.executable, "-m", "skald.spice_writer", "--cell", cell, "--fmt", fmt, "-o", str(out)]
    # a writer that cannot start, exits with an error or hangs raises ToolError; its
    # output is kept beside the netlist it writes
    out.unlink(missing_ok=True)
    run_tool(cmd, log=out.parent / f".{out.name}.log", cwd=ROOT, writes=[out], tool=f"netlist {cell} ({fmt})")


def schematics(out: Path):
    """The description of every cell's schematic, from one run of the Hdl21 modules
    (hdl/netlist.py --dump-json into out/hdl/schematics.json) through .venv-hdl, else
    the committed snapshot hdl/cells.json (said on stderr): what write_netlist renders
    each cell's CDL and ngspice netlist from."""
    from . import spice_writer as sw
    if not VENV_PY.exists():
        print(f"note: {VENV_PY} missing; the netlists are written from hdl/cells.json", file=sys.stderr)
        return sw.Library.load(ROOT / "hdl" / "cells.json")
    dump = Path(out).resolve() / "hdl" / "schematics.json"
    dump.parent.mkdir(parents=True, exist_ok=True)
    dump.unlink(missing_ok=True)
    run_tool([str(VENV_PY), str(ROOT / "hdl" / "netlist.py"), "--dump-json", str(dump)],
             log=dump.parent / "netlist.log", cwd=ROOT, writes=[dump], tool="hdl/netlist.py --dump-json")
    return sw.Library.load(dump)


def build_cell(cell: str, out: Path, schematics=None) -> Path:
    """A cell's layout, CDL and ngspice netlist into out/cells/<cell>/ (the netlists
    from ``schematics`` when given, see write_netlist)."""
    cd = D.load(cell)
    st = parse(stick_path(cell))
    if st.cell != cell:
        raise StickError(st.cell_path, st.cell_line, 1, f"file is named {cell} but says 'cell {st.cell}'")
    D.check_stick(cd, st)          # the definition's pins and ports are the stick's
    ly = new_layout()
    c, b = draw(st, ly)
    d = out / "cells" / cell
    gds = d / f"{cell}.gds"
    write_netlist(cell, "cdl", d / f"{cell}.cdl", schematics)
    write_netlist(cell, "spice", d / f"{cell}.spice", schematics)
    # the layout's ports must be the schematic's, in the same order
    from .array import subckt_ports
    sch = subckt_ports(d / f"{cell}.cdl", cell)
    if sch != st.ports:
        gds.unlink(missing_ok=True)   # no layout of a cell whose ports disagree
        raise StickError(st.path, st.ports_line, 1,
                         f"ports {' '.join(st.ports)} differ from the schematic's "
                         f"{' '.join(sch)} (hdl/skald_cells.py)")
    write_atomic(ly, gds, c.cell_index())
    print(f"{cell}: {b.W / 1000:.2f} x 5.04 um")
    return gds


def lef_class(cd: "D.Cell") -> str:
    """The LEF macro class of a cell, from its definition's class."""
    if cd.cls == "tie":
        return "CORE TIEHIGH" if cd.tie_level else "CORE TIELOW"
    return {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}[cd.cls]


def build_library(cells: list[str], out: Path):
    lib = new_layout()
    macros = []
    for cell in cells:
        ly = db.Layout()
        ly.read(str(out / "cells" / cell / f"{cell}.gds"))
        c = ly.cell(cell)
        cd = D.load(cell)
        dirs = dict(cd.pins)
        dirs.update({"VDD": "inout", "VSS": "inout"})
        macros.append(leflib.macro_text(ly, c, dirs, lef_class(cd)))
        tgt = lib.create_cell(cell)
        tgt.copy_tree(c)
    write_atomic(lib, out / "gds" / "skald.gds")
    leflib.write_lef(out / "lef" / "skald.lef", macros)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "build"))
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    out = Path(a.out)
    cells = a.cells or all_cells()
    try:
        sch = schematics(out)
        for cell in cells:
            build_cell(cell, out, sch)
        build_library(all_cells() if not a.cells else cells, out)
    except (StickError, D.DefError, ToolError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
