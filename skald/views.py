"""Every view of every cell, into build/:

    python3 -m skald.views --out build [--workers 2] [--install]

1. layout, CDL and ngspice netlists, library GDS and LEF (skald.build);
2. Magic extraction (C mode) of every cell with devices, each held to its schematic
   on every build (skald.pex.device_problems: each device kind's count, W and L); a
   cell whose extraction is not as its schematic fails the build;
3. characterization of the extracted netlists at typ and slow (skald.char);
4. one Liberty per corner (build/lib/skald_<corner>.lib), fill cells included;
5. the Verilog model with specify delays from the typ Liberty (build/verilog/skald.v).

Incremental: a cell is drawn, extracted and characterized again only when what that
view is made from changed since it was built into --out (skald.stamps: its stick file,
definition, template, Hdl21 module, spec.toml and the code of the view); the library
GDS, LEF, Liberty and Verilog are written on every run.  A line is printed per cell as
it finishes, and a summary at the end.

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
from .char.characterize import Characterizer, output_max_capacitance_pf, tie_characterize
from .char.driver import reference_driver
from .char.corners import CORNERS
from .dual import cell_logic
from .lef import parse_lef
from .pex import PexError, device_problems, extract, parse_netlist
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


def _say(log, text: str):
    log(text)
    if log is print:
        sys.stdout.flush()


def driver_node(net, outputs: int) -> tuple[bool, str]:
    """A gate of step views on a C-element's extraction (skald.pex.PexNetlist): exactly
    one driver node per output (an internal node gating a device on a signal port:
    the input of its output stage, PexNetlist.driver_gate_nodes), each carrying
    parasitic capacitance above zero.  (ok, what was found)."""
    nodes = net.driver_gate_nodes()
    caps = {n: net.node_cap(n) for n in nodes}
    found = ", ".join(f"{n} {c * 1e15:.3g} fF" for n, c in caps.items()) or "none"
    ok = outputs >= 1 and len(nodes) == outputs and all(c > 0 for c in caps.values())
    return ok, f"{len(nodes)} driver node(s) for {outputs} output(s): {found}"


def extraction_against_schematic(d: Path, cell: str) -> list[str]:
    """A cell's Magic extraction (D/<cell>_pex.spice) against its schematic netlist
    (D/<cell>.spice, from the Hdl21 modules): skald.pex.device_problems, and a file
    that is missing or cannot be read is a problem too."""
    nets = {}
    for what, f in (("extraction", d / f"{cell}_pex.spice"), ("schematic", d / f"{cell}.spice")):
        try:
            nets[what] = parse_netlist(f.read_text(), cell)
        except (OSError, PexError) as e:
            return [f"the {what} {f} cannot be read: {e}"]
    return device_problems(nets["extraction"], nets["schematic"])


def build_layout_views(out: Path, log=print) -> dict:
    """Steps 1 and 2: every cell's layout, netlists, the library GDS and LEF, and the
    extracted netlist of every cell with devices; times per step and per cell.  A
    cell whose inputs are those its views in ``out`` were made from (skald.stamps) is
    not drawn or extracted again; the library GDS and LEF are always rewritten.  A
    line per cell as it finishes."""
    from . import stamps
    t = {}
    t0 = time.monotonic()
    defs = D.library()
    names = [c.name for c in defs]
    sch = B.schematics(out)
    t["schematics (one Hdl21 run)"] = time.monotonic() - t0
    done = {"layout": [], "pex": []}
    mismatched: list[str] = []
    for n, cd in enumerate(defs, 1):
        c = cd.name
        d = out / "cells" / c
        t1 = time.monotonic()
        stick = B.stick_path(c)
        from .stick import parse
        key = stamps.layout_digest(cd.path, stick, Path(parse(stick).path), sch.get(c).to_json())
        files = [d / f"{c}.gds", d / f"{c}.cdl", d / f"{c}.spice"]
        what = []
        if stamps.fresh(d, "layout", key, files):
            what.append("layout as before")
        else:
            stamps.forget(d, "layout")
            stamps.forget(d, "pex")
            B.build_cell(c, out, sch)
            stamps.store(d, "layout", key)
            done["layout"].append(c)
            what.append("drawn")
        if cd.cls in ("logic", "tie"):
            pkey = stamps.pex_digest(key)
            net_path = d / f"{c}_pex.spice"
            if stamps.fresh(d, "pex", pkey, [net_path]):
                what.append("extraction as before")
            else:
                stamps.forget(d, "pex")
                net = extract(d / f"{c}.gds", c, net_path, run_root=out / "pex")
                stamps.store(d, "pex", pkey)
                done["pex"].append(c)
                what.append(f"extracted ({len(net.devices)} devices, {len(net.nonzero_caps)} caps)")
            # the extraction against the schematic, on every build (an extraction as
            # before too): each device kind's count, W and L (skald.pex.device_problems)
            probs = extraction_against_schematic(d, c)
            what.append("devices as the schematic" if not probs else
                        f"devices NOT as the schematic ({len(probs)} problem(s))")
            mismatched += [f"{c}: {p}" for p in probs]
        t[f"layout {c}"] = time.monotonic() - t1
        _say(log, f"{c}: {', '.join(what)} ({t[f'layout {c}']:.1f} s) [{n}/{len(defs)}]")
    if mismatched:
        raise PexError(f"{len(mismatched)} extraction(s) not as the schematic:\n  " + "\n  ".join(mismatched))
    t0 = time.monotonic()
    B.build_library(names, out)
    t["library GDS and LEF"] = time.monotonic() - t0
    _say(log, f"layout views: {len(done['layout'])} of {len(defs)} cells drawn, "
              f"{len(done['pex'])} extracted; library GDS and LEF written")
    return {"times": t, "built": done}


def build_char_views(out: Path, workers: int, log=print) -> dict:
    """Steps 3 to 5, on what build_layout_views made in ``out``: characterization,
    the Liberty of each corner and the Verilog model; times per cell.  A cell whose
    extracted netlist, characterizer and spec.toml are those its characterization in
    ``out`` was made from (skald.stamps) is not characterized again; the Liberty and
    Verilog are always rewritten.  A line per cell as it finishes."""
    from . import stamps
    t = {}
    defs = D.library()
    area = areas(out / "lef" / "skald.lef")
    chars: dict[str, dict] = {c: {} for c in CORNER_NAMES}
    corners = [CORNERS[k] for k in CORNER_NAMES]
    timed = D.by_class(defs, "logic", "tie")
    redone = []
    for n, cd in enumerate(timed, 1):
        c = cd.name
        d = out / "cells" / c
        net = d / f"{c}_pex.spice"
        if not net.is_file():
            raise FileNotFoundError(f"{net} missing: the layout views (build_layout_views) come first")
        t0 = time.monotonic()
        cdir = out / "char" / c
        key = stamps.char_digest(net, ROOT / "spec.toml", cd.path)
        jsons = [cdir / f"{k}.json" for k in CORNER_NAMES]
        if stamps.fresh(cdir, "char", key, jsons):
            for k, p in zip(CORNER_NAMES, jsons):
                chars[k][c] = json.loads(p.read_text())
            how = "as before"
        else:
            stamps.forget(cdir, "char")
            if cd.cls == "tie":
                for k in corners:
                    chars[k.name][c] = tie_characterize(net, c, cd.outputs[0], cd.tie_level,
                                                        k, out / "char", output_max_capacitance_pf(LOADS_FF))
            else:
                ch = Characterizer(net, c, cell_logic(cd), SLEWS, LOADS_FF,
                                   out_dir=out / "char", workers=workers, driver=reference_driver())
                paths = ch.run(corners)
                for k, p in paths.items():
                    chars[k][c] = json.loads(Path(p).read_text())
            stamps.store(cdir, "char", key)
            redone.append(c)
            how = "characterized"
        t[f"characterize {c}"] = time.monotonic() - t0
        _say(log, f"{c}: {how} at {', '.join(CORNER_NAMES)} "
                  f"({t[f'characterize {c}']:.1f} s) [{n}/{len(timed)}]")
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
    _say(log, f"characterization: {len(redone)} of {len(timed)} cells characterized; "
              f"Liberty ({', '.join(CORNER_NAMES)}) and Verilog written")
    return {"libs": libs, "times": t, "built": redone}


def build_views(out: Path, workers: int, log=print) -> dict:
    """Every view of every cell; times per step and per cell in the result."""
    r1 = build_layout_views(out, log)
    r2 = build_char_views(out, workers, log)
    return {"libs": r2["libs"], "times": r1["times"] | r2["times"],
            "built": r1["built"] | {"char": r2["built"]}}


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
    t0 = time.monotonic()
    try:
        r = build_views(out, a.workers)
    except (StickError, D.DefError, PexError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    b = r["built"]
    n = len(D.names())
    print(f"views: {len(b['layout'])} of {n} cells drawn, {len(b['pex'])} extracted, "
          f"{len(b['char'])} characterized, the rest as before; library GDS, LEF, Liberty and "
          f"Verilog written; {time.monotonic() - t0:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
