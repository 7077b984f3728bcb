"""Plain SPICE / CDL writer for Skald cell schematics (no Hdl21 needed).

The schematic of each cell lives in hdl/skald_cells.py as an Hdl21 module.
hdl/netlist.py (inside .venv-hdl) turns those modules into the plain
description objects below and writes netlists with this module; it also
dumps the description as a JSON snapshot, hdl/cells.json.  Without the venv,
this module writes the very same netlists from that snapshot:

    python3 -m skald.spice_writer --cell skald_c2_1 --fmt cdl -o build/skald_c2_1.cdl

Formats
  cdl    M-device lines (``MMPA d g s b sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1``)
         as the kit's KLayout LVS (run_lvs.py) needs; X-lines to sg13_lv_* are
         read there as empty black boxes.
  spice  X-lines to the sg13_lv_nmos/pmos subcircuits of the kit's ngspice
         models (PSP 103 through OSDI), with the kit stdcell netlist's
         schematic-level junction estimates ad/as/pd/ps (0.34 um diffusion
         length per side), as in libs.ref/sg13g2_stdcell/spice.  These equal
         what the model subckt computes itself when as=0 (its z1=0.34u), so
         they change nothing at ng=1; for ng>1 they are left out so that the
         model does its own multi-finger recalculation.

Exit codes of the command line: 0 ok, 1 other failure, 2 usage error or
unknown cell.
"""

from __future__ import annotations

import argparse
import json
import os
import sys
import tempfile
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path
from typing import Dict, Iterable, List, Optional

SNAPSHOT_FORMAT = "skald-cells/1"
REPO_ROOT = Path(__file__).resolve().parent.parent
DEFAULT_JSON = REPO_ROOT / "hdl" / "cells.json"
FORMATS = ("cdl", "spice")

#: Source/drain diffusion length per side (um) that the kit's stdcell
#: schematic netlist assumes for single-finger devices: ad = w * 0.34u,
#: pd = 2 * (w + 0.34u).
DIFF_LEN_UM = Decimal("0.34")

_DIR_CODE = {"input": "I", "output": "O", "inout": "B"}


class UnknownCellError(KeyError):
    """A cell name that the library does not hold."""

    def __init__(self, name: str, known: Iterable[str]):
        self.name = name
        self.known = sorted(known)
        super().__init__(name)

    def __str__(self) -> str:
        return f"unknown cell {self.name!r}; known cells: {', '.join(self.known)}"


@dataclass(frozen=True)
class Port:
    name: str
    direction: str = "inout"  # input | output | inout


@dataclass(frozen=True)
class Mos:
    """One MOS device, terminals in d g s b order; sizes in micrometres."""

    name: str
    model: str  # sg13_lv_nmos | sg13_lv_pmos
    d: str
    g: str
    s: str
    b: str
    w: Decimal
    l: Decimal
    ng: int = 1
    m: int = 1


@dataclass
class Cell:
    name: str
    ports: List[Port]
    signals: List[str] = field(default_factory=list)
    devices: List[Mos] = field(default_factory=list)

    # -- JSON -------------------------------------------------------------
    def to_json(self) -> dict:
        return {
            "name": self.name,
            "ports": [{"name": p.name, "direction": p.direction} for p in self.ports],
            "signals": list(self.signals),
            "devices": [
                {
                    "name": d.name,
                    "model": d.model,
                    "d": d.d,
                    "g": d.g,
                    "s": d.s,
                    "b": d.b,
                    "w": _num(d.w),
                    "l": _num(d.l),
                    "ng": d.ng,
                    "m": d.m,
                }
                for d in self.devices
            ],
        }

    @classmethod
    def from_json(cls, obj: dict) -> "Cell":
        return cls(
            name=obj["name"],
            ports=[Port(p["name"], p.get("direction", "inout")) for p in obj["ports"]],
            signals=list(obj.get("signals", [])),
            devices=[
                Mos(
                    name=d["name"],
                    model=d["model"],
                    d=d["d"],
                    g=d["g"],
                    s=d["s"],
                    b=d["b"],
                    w=_dec(d["w"]),
                    l=_dec(d["l"]),
                    ng=int(d.get("ng", 1)),
                    m=int(d.get("m", 1)),
                )
                for d in obj["devices"]
            ],
        )

    def check(self) -> None:
        """Raise ValueError when the description is not self-consistent."""
        nets = {p.name for p in self.ports} | set(self.signals)
        if len({p.name for p in self.ports}) != len(self.ports):
            raise ValueError(f"{self.name}: duplicate port names")
        names = [d.name for d in self.devices]
        if len(set(names)) != len(names):
            raise ValueError(f"{self.name}: duplicate device names")
        for d in self.devices:
            for t in (d.d, d.g, d.s, d.b):
                if t not in nets:
                    raise ValueError(f"{self.name}.{d.name}: net {t!r} is not a port or signal")
            if d.w <= 0 or d.l <= 0 or d.ng < 1 or d.m < 1:
                raise ValueError(f"{self.name}.{d.name}: bad size w={d.w} l={d.l} ng={d.ng} m={d.m}")


def _dec(x) -> Decimal:
    # repr() of a float is its shortest round-tripping form: 0.74 -> "0.74"
    return Decimal(repr(x)) if isinstance(x, float) else Decimal(str(x))


def _num(x: Decimal):
    """Decimal -> the JSON number with the fewest digits (int if integral)."""
    x = x.normalize()
    return int(x) if x == x.to_integral_value() else float(x)


def _fmt(x: Decimal) -> str:
    """Decimal -> plain text without exponent or trailing zeros."""
    s = format(x.normalize(), "f")
    if "." in s:
        s = s.rstrip("0").rstrip(".")
    return s


# ---------------------------------------------------------------------------
# Library (a set of cells) and JSON snapshot
# ---------------------------------------------------------------------------
class Library:
    def __init__(self, cells: Iterable[Cell]):
        self.cells: Dict[str, Cell] = {}
        for c in cells:
            c.check()
            self.cells[c.name] = c

    def get(self, name: str) -> Cell:
        try:
            return self.cells[name]
        except KeyError:
            raise UnknownCellError(name, self.cells) from None

    def to_json_text(self) -> str:
        obj = {
            "format": SNAPSHOT_FORMAT,
            "note": "generated by hdl/netlist.py --dump-json from hdl/skald_cells.py; do not edit",
            "cells": [c.to_json() for c in self.cells.values()],
        }
        return json.dumps(obj, indent=1) + "\n"

    @classmethod
    def from_json_text(cls, text: str) -> "Library":
        obj = json.loads(text)
        if obj.get("format") != SNAPSHOT_FORMAT:
            raise ValueError(f"snapshot format {obj.get('format')!r}, expected {SNAPSHOT_FORMAT!r}")
        return cls(Cell.from_json(c) for c in obj["cells"])

    @classmethod
    def load(cls, path: os.PathLike = DEFAULT_JSON) -> "Library":
        return cls.from_json_text(Path(path).read_text())


# ---------------------------------------------------------------------------
# Writers
# ---------------------------------------------------------------------------
def _header(cell: Cell, fmt: str, source: str) -> List[str]:
    return [
        f"* Skald cell {cell.name} ({fmt}), schematic",
        f"* schematic source {source}, written by skald.spice_writer; do not edit",
    ]


def write_cdl(cell: Cell, source: str = "hdl/skald_cells.py") -> str:
    """CDL subckt with M-device lines, for KLayout LVS."""
    out = _header(cell, "cdl", source)
    out.append("")
    out.append(f".SUBCKT {cell.name} {' '.join(p.name for p in cell.ports)}")
    out.append("*.PININFO " + " ".join(f"{p.name}:{_DIR_CODE.get(p.direction, 'B')}" for p in cell.ports))
    for d in cell.devices:
        name = d.name if d.name[:1].upper() == "M" else "M" + d.name
        out.append(
            f"{name} {d.d} {d.g} {d.s} {d.b} {d.model} "
            f"w={_fmt(d.w)}u l={_fmt(d.l)}u ng={d.ng} m={d.m}"
        )
    out.append(".ENDS")
    return "\n".join(out) + "\n"


def write_spice(cell: Cell, source: str = "hdl/skald_cells.py") -> str:
    """ngspice subckt: X-lines to the kit's sg13_lv_* subcircuits."""
    out = _header(cell, "spice", source)
    out.append("")
    out.append(f".subckt {cell.name} {' '.join(p.name for p in cell.ports)}")
    for d in cell.devices:
        line = (
            f"X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} "
            f"w={_fmt(d.w)}u l={_fmt(d.l)}u ng={d.ng}"
        )
        if d.ng == 1:
            area = d.w * DIFF_LEN_UM  # um^2 -> p (1e-12 m^2)
            perim = 2 * (d.w + DIFF_LEN_UM)  # um
            line += f" ad={_fmt(area)}p as={_fmt(area)}p pd={_fmt(perim)}u ps={_fmt(perim)}u"
        line += f" m={d.m}"
        out.append(line)
    out.append(".ends")
    return "\n".join(out) + "\n"


WRITERS = {"cdl": write_cdl, "spice": write_spice}


def render(cell: Cell, fmt: str, source: str = "hdl/skald_cells.py") -> str:
    if fmt not in WRITERS:
        raise ValueError(f"unknown format {fmt!r}; known: {', '.join(WRITERS)}")
    return WRITERS[fmt](cell, source)


def write_atomic(path: os.PathLike, text: str) -> None:
    """Write text to path via a temp file in the same folder and a rename:
    the path holds either its old content or the whole new one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
            f.flush()
            os.fsync(f.fileno())
        os.replace(tmp, path)
    except BaseException:
        try:
            os.unlink(tmp)
        except FileNotFoundError:
            pass
        raise


def emit(text: str, output: Optional[str]) -> None:
    if output in (None, "-"):
        sys.stdout.write(text)
    else:
        write_atomic(output, text)


# ---------------------------------------------------------------------------
# Command line (fallback: from the JSON snapshot)
# ---------------------------------------------------------------------------
def main(argv: Optional[List[str]] = None) -> int:
    ap = argparse.ArgumentParser(
        prog="python3 -m skald.spice_writer",
        description="Write a Skald cell netlist from the JSON snapshot hdl/cells.json.",
    )
    ap.add_argument("--cell", help="cell name (see --list)")
    ap.add_argument("--fmt", choices=FORMATS, default="cdl")
    ap.add_argument("-o", "--output", help="output file (default: stdout)")
    ap.add_argument("--json", default=str(DEFAULT_JSON), help="snapshot (default: hdl/cells.json)")
    ap.add_argument("--list", action="store_true", help="list the cells and exit")
    args = ap.parse_args(argv)
    try:
        lib = Library.load(args.json)
    except (OSError, ValueError, KeyError) as e:
        print(f"error: cannot read snapshot {args.json}: {e}", file=sys.stderr)
        return 1
    if args.list:
        print("\n".join(lib.cells))
        return 0
    if not args.cell:
        ap.error("--cell is required")
    try:
        cell = lib.get(args.cell)
    except UnknownCellError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    emit(render(cell, args.fmt), args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
