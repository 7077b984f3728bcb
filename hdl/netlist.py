#!/usr/bin/env python3
"""Netlist the Skald cell schematics (hdl/skald_cells.py).

Run inside .venv-hdl (bash hdl/setup_venv.sh):

    .venv-hdl/bin/python hdl/netlist.py --cell skald_c2_1 --fmt cdl   -o build/skald_c2_1.cdl
    .venv-hdl/bin/python hdl/netlist.py --cell skald_c2_1 --fmt spice -o build/skald_c2_1.spice
    .venv-hdl/bin/python hdl/netlist.py --cell skald_c2_1 --fmt hdl21   # h.netlist's own output
    .venv-hdl/bin/python hdl/netlist.py --dump-json                 # rewrite hdl/cells.json
    .venv-hdl/bin/python hdl/netlist.py --check                     # cells.json up to date?
                                                # (and the writers agree, writer_problems)

Hdl21 7.0.0's own netlister (h.netlist) writes X-lines only and has no CDL
format, so the cdl and spice formats are written by the plain writer in
skald/spice_writer.py from a description walked out of the Hdl21 module
(ports, signals, instances).  Without Hdl21 importable, the cdl / spice
formats fall back to the snapshot hdl/cells.json (with a note on stderr).

Exit codes: 0 ok, 1 failure (or --check found a stale cells.json),
2 usage error or unknown cell.
"""

from __future__ import annotations

import argparse
import sys
from decimal import Decimal
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO_ROOT = HERE.parent
sys.path.insert(0, str(REPO_ROOT))
sys.path.insert(0, str(HERE))

from skald import spice_writer as sw  # noqa: E402  (plain Python, no hdl21)

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
_DIRS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout", "NONE": "inout"}


def _have_hdl21() -> bool:
    try:
        import hdl21  # noqa: F401
        import ihp_hdl21  # noqa: F401
    except ImportError:
        return False
    return True


# ---------------------------------------------------------------------------
# Hdl21 module -> plain description
# ---------------------------------------------------------------------------
def _to_um(p) -> Decimal:
    """An Hdl21 Prefixed (or plain number, metres) -> micrometres."""
    from hdl21.prefix import Prefixed

    if isinstance(p, Prefixed):
        return (Decimal(p.number) * (Decimal(10) ** (p.prefix.value + 6))).normalize()
    return (Decimal(str(p)) * Decimal(10) ** 6).normalize()


def _to_int(p) -> int:
    from hdl21.prefix import Prefixed

    v = Decimal(p.number) * (Decimal(10) ** p.prefix.value) if isinstance(p, Prefixed) else Decimal(str(p))
    if v != v.to_integral_value():
        raise ValueError(f"expected an integer, got {v}")
    return int(v)


def cell_from_hdl21(module) -> sw.Cell:
    """Walk a flat Hdl21 module of LV_NMOS/LV_PMOS instances."""
    import hdl21 as h

    ports = [
        sw.Port(name, _DIRS.get(port.direction.name, "inout"))
        for name, port in module.ports.items()
    ]
    signals = list(module.signals.keys())
    devices = []
    for iname, inst in module.instances.items():
        of = inst.of
        if not isinstance(of, h.ExternalModuleCall) or of.module.name not in MOS_MODELS:
            kind = getattr(getattr(of, "module", of), "name", type(of).__name__)
            raise ValueError(f"{module.name}.{iname}: only {'/'.join(MOS_MODELS)} supported, got {kind}")
        conns = {}
        for term in ("d", "g", "s", "b"):
            if term not in inst.conns:
                raise ValueError(f"{module.name}.{iname}: terminal {term} unconnected")
            conns[term] = inst.conns[term].name
        prm = of.params
        devices.append(
            sw.Mos(
                name=iname,
                model=of.module.name,
                w=_to_um(prm.w),
                l=_to_um(prm.l),
                ng=_to_int(prm.ng),
                m=_to_int(prm.m),
                **conns,
            )
        )
    return sw.Cell(module.name, ports, signals, devices)


def library_from_hdl21() -> sw.Library:
    import skald_cells

    return sw.Library(cell_from_hdl21(m) for m in skald_cells.CELLS.values())


def hdl21_native(cell_name: str) -> str:
    """Hdl21's own netlister (X-lines), for comparison."""
    import io

    import hdl21 as h
    import skald_cells

    if cell_name not in skald_cells.CELLS:
        raise sw.UnknownCellError(cell_name, skald_cells.CELLS)
    buf = io.StringIO()
    h.netlist(skald_cells.CELLS[cell_name], buf, fmt="spice")
    return buf.getvalue()


def native_devices(text: str) -> dict:
    """{device: (d, g, s, b, model, w, l)} of the X-lines of Hdl21's own SPICE output
    (its '+' continuation lines joined; w and l as written, e.g. '1.12u')."""
    import re

    out = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        tok = line.split()
        if tok and tok[0][:1].lower() == "x":
            prm = dict(t.replace("'", "").split("=", 1) for t in tok[6:] if "=" in t)
            out[tok[0][1:]] = (*tok[1:6], prm.get("w"), prm.get("l"))
    return out


def writer_problems(lib: sw.Library, snapshot: sw.Library, native=None) -> list:
    """What --check finds besides a stale snapshot, for every cell of ``lib`` (the Hdl21
    modules): the plain writer's CDL and SPICE from the snapshot (the fallback) differ
    from those written from the module, or Hdl21's own netlister (``native``: cell ->
    its text, hdl21_native by default) gives other devices, pins, models or sizes than
    the description walked out of the module."""
    native = native or hdl21_native
    probs = []
    for name in lib.cells:
        cell = lib.get(name)
        try:
            snap = snapshot.get(name)
        except sw.UnknownCellError:
            probs.append(f"{name}: not in the snapshot")
            continue
        for fmt in sw.FORMATS:
            if sw.render(snap, fmt) != sw.render(cell, fmt):
                probs.append(f"{name}: the fallback's {fmt} differs from the one written from Hdl21")
        want = {d.name: (d.d, d.g, d.s, d.b, d.model, f"{sw._fmt(d.w)}u", f"{sw._fmt(d.l)}u")
                for d in cell.devices}
        got = native_devices(native(name))
        if got != want:
            diff = sorted(set(got.items()) ^ set(want.items()))
            probs.append(f"{name}: Hdl21's own netlister and the walked description differ: {diff[:4]}")
    return probs


# ---------------------------------------------------------------------------
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="hdl/netlist.py", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", help="cell name (see --list)")
    ap.add_argument("--fmt", choices=sw.FORMATS + ("hdl21",), default="cdl",
                    help="cdl: M-lines for KLayout LVS; spice: X-lines for ngspice; "
                         "hdl21: h.netlist's own spice output")
    ap.add_argument("-o", "--output", help="output file (default: stdout)")
    ap.add_argument("--dump-json", nargs="?", const=str(sw.DEFAULT_JSON), metavar="PATH",
                    help="write the JSON snapshot (default hdl/cells.json)")
    ap.add_argument("--check", action="store_true",
                    help="exit 1 unless hdl/cells.json equals what the schematics give")
    ap.add_argument("--json", default=str(sw.DEFAULT_JSON),
                    help="snapshot to check against or to fall back to")
    ap.add_argument("--list", action="store_true", help="list the cells and exit")
    args = ap.parse_args(argv)

    if not (args.cell or args.dump_json or args.check or args.list):
        ap.error("give --cell, --dump-json, --check or --list")

    have = _have_hdl21()
    if (args.dump_json or args.check or args.fmt == "hdl21") and not have:
        print("error: hdl21/ihp_hdl21 not importable: run in .venv-hdl "
              "(bash hdl/setup_venv.sh; .venv-hdl/bin/python hdl/netlist.py ...)", file=sys.stderr)
        return 1
    try:
        if have:
            lib = library_from_hdl21()
        else:
            print(f"note: hdl21 not importable; using snapshot {args.json}", file=sys.stderr)
            lib = sw.Library.load(args.json)
    except (OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1

    rc = 0
    if args.list:
        print("\n".join(lib.cells))
    if args.dump_json:
        sw.write_atomic(args.dump_json, lib.to_json_text())
        print(f"wrote {args.dump_json} ({len(lib.cells)} cells)", file=sys.stderr)
    if args.check:
        want = lib.to_json_text()
        try:
            have_text = Path(args.json).read_text()
        except OSError as e:
            print(f"check: cannot read {args.json}: {e}", file=sys.stderr)
            return 1
        if have_text != want:
            print(f"check: {args.json} is stale; run: .venv-hdl/bin/python hdl/netlist.py --dump-json",
                  file=sys.stderr)
            rc = 1
        else:
            print(f"check: {args.json} is up to date", file=sys.stderr)
        try:
            probs = writer_problems(lib, sw.Library.from_json_text(have_text))
        except ValueError as e:
            probs = [f"{args.json} cannot be read as a snapshot: {e}"]
        for p in probs:
            print(f"check: {p}", file=sys.stderr)
        print(f"check: the fallback writer's CDL and SPICE of every cell ({len(lib.cells)}) equal those "
              f"written from Hdl21, and Hdl21's own netlister gives the same devices, pins, models and "
              f"sizes: " + ("yes" if not probs else f"NO, {len(probs)} problem(s)"), file=sys.stderr)
        rc = rc or (1 if probs else 0)
    if args.cell:
        try:
            if args.fmt == "hdl21":
                text = hdl21_native(args.cell)
            else:
                text = sw.render(lib.get(args.cell), args.fmt)
        except sw.UnknownCellError as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
        sw.emit(text, args.output)
    return rc


if __name__ == "__main__":
    sys.exit(main())
