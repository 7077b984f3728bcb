"""Every view of every cell, into build/:

    python3 -m skald.views --out build [--workers 2] [--install]

1. layout, CDL and ngspice netlists, library GDS and LEF (skald.build);
2. Magic extraction (C mode) of every cell with devices;
3. characterization of the extracted netlists at typ and slow (skald.char);
4. one Liberty per corner (build/lib/skald_<corner>.lib), fill cells included;
5. the Verilog model with specify delays from the typ Liberty (build/verilog/skald.v).

--install copies the regenerated LEF, Liberty and Verilog over the committed
ones (lef/, lib/, verilog/); CI checks that they agree.
"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
import time
from pathlib import Path

from . import build as B
from . import cells as D
from . import liberty
from .char.characterize import Characterizer, tie_characterize
from .char.driver import reference_driver
from .char.corners import CORNERS
from .dual import cell_logic
from .lef import parse_lef
from .pex import extract
from .spec import built_corners, load_spec, loads_ff
from .stick import StickError
from .verilog_model import library_models

ROOT = B.ROOT
_SPEC = load_spec()
CORNER_NAMES = tuple(built_corners(_SPEC))       # spec.toml corners with built = true
SLEWS = list(_SPEC["tables"]["slews_ns"])        # ns (20-80 %), spec.toml [tables]
LOADS_FF = loads_ff(_SPEC)                       # fF, spec.toml [tables] loads_pf


def lib_name(corner: str) -> str:
    return CORNERS[corner].lib_name


def areas(lef: Path) -> dict[str, float]:
    m = parse_lef(lef.read_text(), str(lef))
    return {name: round(v["size"][0] * v["size"][1], 6) for name, v in m.items()}


def build_layout_views(out: Path, log=print) -> dict:
    """Steps 1 and 2: every cell's layout, netlists, the library GDS and LEF, and the
    extracted netlist of every cell with devices; times per step and per cell."""
    t = {}
    t0 = time.monotonic()
    defs = D.library()
    names = [c.name for c in defs]
    for c in names:
        B.build_cell(c, out)
    B.build_library(names, out)
    t["layout, netlists, LEF"] = time.monotonic() - t0
    for cd in D.by_class(defs, "logic", "tie"):
        c = cd.name
        t0 = time.monotonic()
        d = out / "cells" / c
        net = extract(d / f"{c}.gds", c, d / f"{c}_pex.spice", run_root=out / "pex")
        log(f"{c}: extracted {len(net.devices)} devices, {len(net.nonzero_caps)} caps")
        t[f"extract {c}"] = time.monotonic() - t0
    return {"times": t}


def build_char_views(out: Path, workers: int, log=print) -> dict:
    """Steps 3 to 5, on what build_layout_views made in ``out``: characterization,
    the Liberty of each corner and the Verilog model; times per cell."""
    t = {}
    defs = D.library()
    area = areas(out / "lef" / "skald.lef")
    chars: dict[str, dict] = {c: {} for c in CORNER_NAMES}
    corners = [CORNERS[k] for k in CORNER_NAMES]
    for cd in D.by_class(defs, "logic", "tie"):
        c = cd.name
        d = out / "cells" / c
        net = d / f"{c}_pex.spice"
        if not net.is_file():
            raise FileNotFoundError(f"{net} missing: the layout views (build_layout_views) come first")
        t0 = time.monotonic()
        if cd.cls == "tie":
            for k in corners:
                chars[k.name][c] = tie_characterize(net, c, cd.outputs[0], cd.tie_level,
                                                    k, out / "char", LOADS_FF[-1] / 1000.0)
        else:
            ch = Characterizer(net, c, cell_logic(cd), SLEWS, LOADS_FF,
                               out_dir=out / "char", workers=workers, driver=reference_driver())
            paths = ch.run(corners)
            for k, p in paths.items():
                chars[k][c] = json.loads(Path(p).read_text())
        t[f"characterize {c}"] = time.monotonic() - t0
        log(f"{c}: characterized at {', '.join(CORNER_NAMES)} ({t[f'characterize {c}']:.1f} s)")
    physical = {cd.name: cd.cls for cd in D.by_class(defs, "tap", "fill")}
    fills = {c: area[c] for c in physical}
    (out / "lib").mkdir(parents=True, exist_ok=True)
    libs = {}
    for k in CORNER_NAMES:
        text = liberty.write_liberty(list(chars[k].values()), {c: area[c] for c in chars[k]}, fills,
                                     corner=CORNERS[k].as_dict(), physical=physical)
        p = out / "lib" / f"{lib_name(k)}.lib"
        p.write_text(text)
        libs[k] = p
    vdir = out / "verilog"
    vdir.mkdir(parents=True, exist_ok=True)
    (vdir / "skald.v").write_text(library_models(libs["typ"]))
    return {"libs": libs, "times": t}


def build_views(out: Path, workers: int, log=print) -> dict:
    """Every view of every cell; times per step and per cell in the result."""
    r1 = build_layout_views(out, log)
    r2 = build_char_views(out, workers, log)
    return {"libs": r2["libs"], "times": r1["times"] | r2["times"]}


def install(out: Path):
    pairs = [(out / "lef" / "skald.lef", ROOT / "lef" / "skald.lef"),
             (out / "verilog" / "skald.v", ROOT / "verilog" / "skald.v")]
    pairs += [(out / "lib" / f"{lib_name(k)}.lib", ROOT / "lib" / f"{lib_name(k)}.lib")
              for k in CORNER_NAMES]
    for src, dst in pairs:
        if not src.is_file():
            raise SystemExit(f"error: {src} missing: run python3 -m skald.views first")
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(src, dst)
        print(f"installed {dst.relative_to(ROOT)}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(ROOT / "build"))
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--install", action="store_true", help="only copy build views over the committed ones")
    a = ap.parse_args(argv)
    out = Path(a.out).resolve()
    if a.install:
        install(out)
        return 0
    try:
        r = build_views(out, a.workers)
    except (StickError, D.DefError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for k, v in r["times"].items():
        print(f"  {k}: {v:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
