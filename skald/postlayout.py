"""Post-layout checks of skald_c2 on its Magic-extracted netlist.

``python3 -m skald.postlayout --out build/post`` does, at typ (1.2 V, 25 C) and
slow (1.08 V, 125 C):

1. extraction (skald.pex, C mode) of build/cells/skald_c2/skald_c2.gds;
2. characterization (skald.char, same 3x3 tables) of the extracted netlist
   and of the schematic netlist, and of the kit's sg13g2_and2_1 spice
   netlist (kind ``and2``; ``--no-and2`` skips it); Liberty files of both
   skald_c2 versions go to OUT/lib/;
3. the stimulus check (tests/cases/c2_stimulus.txt) of the extracted netlist
   in ngspice against the Icarus run of the Verilog model; the model is built
   from the schematic Liberty of that corner (``--model-lib CORNER=LIB`` to
   use another), pass/fail per corner;
4. one arc re-simulated from scratch (A->Q cell_rise at table index (0, 2)
   of the typ Liberty of the extracted netlist, or of ``--resim-lib``)
   must lie within 5 % or 2 ps of the table value, whichever is larger;
5. the report OUT/skald_c2_delays.md: extracted beside schematic delays at
   the middle table point, their ratio, and sg13g2_and2_1 from the kit
   Liberty (bilinear interpolation at the same slew/load) and from our
   characterizer.

``python3 -m skald.postlayout --resim-only --resim-lib lib/X.lib`` runs only
extraction and the re-simulation check (for CI against a committed Liberty).
Exit 1 when any check fails.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

from skald import liberty
from skald.char.cells import AND2, C_ELEMENT, find_arcs
from skald.char.characterize import Characterizer
from skald.char.corners import CORNERS, Corner
from skald.char.spice import run_ngspice, run_pool
from skald.char.stimulus import compare_sequences, spice_sequence
from skald.kit import kit_file
from skald.pex import extract, parse_netlist, summary
from skald.spec import built_corners, load_spec, loads_ff

ROOT = Path(__file__).resolve().parent.parent
CELL = "skald_c2"
STIMULUS = ROOT / "tests" / "cases" / "c2_stimulus.txt"
_SPEC = load_spec()
SLEWS = list(_SPEC["tables"]["slews_ns"])       # ns, spec.toml [tables], as skald.views
LOADS_FF = loads_ff(_SPEC)
# the kit Liberty each built corner is compared with (spec.toml kit_liberty)
KIT_LIBS = {n: _SPEC["corners"][n]["kit_liberty"] for n in built_corners(_SPEC)}
KIT_AND = "sg13g2_and2_1"
RESIM_REL, RESIM_ABS_NS = 0.05, 0.002


# ------------------------------------------------------------ Liberty helpers

def _unq(s) -> str:
    return str(s).strip().strip('"')


def _floats(s) -> list[float]:
    if isinstance(s, list):
        s = ",".join(s)
    return [float(x) for x in _unq(s).replace('"', "").split(",") if x.strip()]


def _time_scale_ns(lib: liberty.Group) -> float:
    u = _unq(lib.attr("time_unit", "1ns")).lower()
    m = re.fullmatch(r"([\d.]+)\s*(ps|ns|us)", u)
    if not m:
        raise ValueError(f"time_unit {u!r} not understood")
    return float(m.group(1)) * {"ps": 1e-3, "ns": 1.0, "us": 1e3}[m.group(2)]


def _cap_scale_pf(lib: liberty.Group) -> float:
    v = lib.attr("capacitive_load_unit", ["1", "pf"])
    k, u = float(_unq(v[0])), _unq(v[1]).lower()
    return k * {"ff": 1e-3, "pf": 1.0}[u]


def lib_cell(lib: liberty.Group, cell: str) -> liberty.Group:
    for c in lib.groups("cell"):
        if _unq(c.args[0]) == cell:
            return c
    raise KeyError(f"no cell {cell} in library {lib.args[0]}")


def lib_table(lib: liberty.Group, cell: str, related: str, table: str, output: str | None = None):
    """(index_1 ns, index_2 pF, values ns) of one timing table."""
    c = lib_cell(lib, cell)
    ts, cs = _time_scale_ns(lib), _cap_scale_pf(lib)
    for p in c.groups("pin"):
        if _unq(p.attr("direction", "")) != "output" or (output and _unq(p.args[0]) != output):
            continue
        for t in p.groups("timing"):
            if _unq(t.attr("related_pin")) != related:
                continue
            g = t.groups(table)
            if not g:
                continue
            g = g[0]
            i1 = [x * ts for x in _floats(g.attr("index_1"))]
            i2 = [x * cs for x in _floats(g.attr("index_2"))]
            vals = [[x * ts for x in _floats(r)] for r in g.attr("values")]
            return i1, i2, vals
    raise KeyError(f"no {table} table for {related} in {cell}")


def _seg(xs, x):
    """Index k with xs[k] <= x <= xs[k+1] (edge segments extrapolate)."""
    if len(xs) < 2:
        return 0
    for k in range(len(xs) - 1):
        if x <= xs[k + 1]:
            return k
    return len(xs) - 2


def bilinear(i1, i2, vals, x, y) -> float:
    """Bilinear interpolation (linear extrapolation outside) in a Liberty table."""
    if len(i1) == 1 and len(i2) == 1:
        return vals[0][0]
    a, b = _seg(i1, x), _seg(i2, y)
    u = (x - i1[a]) / (i1[a + 1] - i1[a]) if len(i1) > 1 else 0.0
    v = (y - i2[b]) / (i2[b + 1] - i2[b]) if len(i2) > 1 else 0.0
    a1 = a + 1 if len(i1) > 1 else a
    b1 = b + 1 if len(i2) > 1 else b
    return ((1 - u) * (1 - v) * vals[a][b] + u * (1 - v) * vals[a1][b]
            + (1 - u) * v * vals[a][b1] + u * v * vals[a1][b1])


def lib_corner(lib: liberty.Group) -> Corner:
    """The skald corner whose voltage and temperature the library is of."""
    v, t = float(_unq(lib.attr("nom_voltage"))), float(_unq(lib.attr("nom_temperature")))
    for c in CORNERS.values():
        if abs(c.voltage - v) < 1e-6 and abs(c.temperature - t) < 1e-6:
            return c
    raise ValueError(f"library {lib.args[0]} ({v} V, {t} C) matches no corner of {sorted(CORNERS)}")


def lef_area(cell: str, lef: Path = ROOT / "build" / "lef" / "skald.lef") -> float:
    from skald.lef import parse_lef
    if not lef.is_file():
        raise FileNotFoundError(f"no LEF at {lef} (run python3 -m skald.build)")
    m = parse_lef(lef.read_text(), str(lef)).get(cell)
    if m is None or m["size"] is None:
        raise FileNotFoundError(f"no LEF size for {cell} in {lef}")
    return round(m["size"][0] * m["size"][1], 6)


# ------------------------------------------------------------- re-simulation

_TABLE_EDGE = {"cell_rise": ("rise", "d"), "cell_fall": ("fall", "d"),
               "rise_transition": ("rise", "s"), "fall_transition": ("fall", "s")}


def resim_within(sim_ns: float, lib_ns: float) -> bool:
    """The re-simulation gate: within 5 % of the table value or 2 ps, whichever is larger."""
    return abs(sim_ns - lib_ns) <= max(RESIM_REL * abs(lib_ns), RESIM_ABS_NS) + 1e-12


_TRANSITION_OF = {"rise": "rise_transition", "fall": "fall_transition"}


def resim_check(netlist, lib_path, run_dir, cell: str = CELL, pin: str = "A",
                table: str = "cell_rise", index=(0, 2), corner: Corner | str | None = None,
                logic=C_ELEMENT, extra_ports=None) -> dict:
    """Re-run one table point of one arc from scratch and compare its delay
    (``table``) and its output transition with the Liberty: each passes when
    resim_within(sim, lib).

    The simulation is the characterizer's own arc deck, with a single
    instance at the table's slew ``index_1[i]`` and load ``index_2[j]``, in
    a fresh run folder ``run_dir``.
    """
    lib = liberty.read_liberty(lib_path)
    if corner is None:
        corner = lib_corner(lib)
    elif isinstance(corner, str):
        corner = CORNERS[corner]
    out_dir, _ = _TABLE_EDGE[table]
    tables = [table, _TRANSITION_OF[out_dir]]
    i1, i2, vals = lib_table(lib, cell, pin, table, logic.output)
    i, j = index
    slew, load_pf = i1[i], i2[j]
    ch = Characterizer(netlist, cell, logic, [slew], [load_pf * 1000.0],
                       out_dir=Path(run_dir), workers=1, extra_ports=extra_ports)
    arc = next(a for a in ch.arcs if a.pin == pin and a.out_dir == out_dir)
    deck, _ = ch.arc_deck(corner, arc, slew)
    rd = Path(run_dir) / f"resim_{pin}_{table}_{i}_{j}_{corner.name}"
    res = run_ngspice(rd, deck)  # prepare_run_dir starts from an empty folder
    figs = []
    for tb in tables:
        kind = _TABLE_EDGE[tb][1]
        got = res["meas"].get(f"{kind}0")
        if got is None:
            raise RuntimeError(f"re-simulation measurement failed; see {res['log']}")
        got *= 1e9
        want = lib_table(lib, cell, pin, tb, logic.output)[2][i][j]
        figs.append({"table": tb, "lib_ns": want, "sim_ns": got, "diff_ns": got - want,
                     "tol_ns": max(RESIM_REL * abs(want), RESIM_ABS_NS),
                     "ok": resim_within(got, want)})
    return {"cell": cell, "netlist": str(netlist), "lib": str(lib_path), "corner": corner.name,
            "arc": f"{pin}->{logic.output}", "index": [i, j],
            "slew_ns": slew, "load_pf": load_pf, "figures": figs,
            "ok": all(f["ok"] for f in figs),
            "run_dir": str(rd), "seconds": round(res["seconds"], 2)}


def resim_text(r: dict) -> str:
    head = (f"re-sim {r['arc']} at index ({r['index'][0]},{r['index'][1]}) "
            f"(slew {r['slew_ns']:g} ns, load {r['load_pf']:g} pF, {r['corner']}, "
            f"{Path(r['lib']).name}):")
    body = [f"  {f['table']}: sim {f['sim_ns'] * 1e3:.2f} ps vs lib {f['lib_ns'] * 1e3:.2f} ps "
            f"(diff {f['diff_ns'] * 1e3:+.2f} ps, tol {f['tol_ns'] * 1e3:.2f} ps) "
            f"-> {'PASS' if f['ok'] else 'FAIL'}" for f in r["figures"]]
    return "\n".join([head] + body)


# ----------------------------------------------------------------- the flow

def characterize(netlist, cell, logic, out_dir, workers, corners) -> dict[str, dict]:
    ch = Characterizer(netlist, cell, logic, SLEWS, LOADS_FF, out_dir=out_dir, workers=workers)
    paths = ch.run([CORNERS[c] for c in corners])
    return {c: json.loads(p.read_text()) for c, p in paths.items()}


def write_libs(data: dict[str, dict], area: float, lib_dir: Path, tag: str) -> dict[str, Path]:
    out = {}
    lib_dir.mkdir(parents=True, exist_ok=True)
    for c, d in data.items():
        p = lib_dir / f"{CELL}_{tag}_{d['corner']['lib_name']}.lib"
        p.write_text(liberty.write_liberty([d], {CELL: area}, {}))
        out[c] = p
    return out


def stimulus_checks(netlist, model_libs: dict[str, Path], out: Path, workers: int) -> dict:
    from skald.verilog_model import icarus_sequence

    def job(c):
        rd = (out / "stimcheck" / c).resolve()  # icarus_sequence needs an absolute path
        exp = icarus_sequence(model_libs[c], CELL, STIMULUS, rd / "icarus")
        got = spice_sequence(netlist, CELL, STIMULUS, c, rd / "ngspice")
        ok, msg = compare_sequences(exp, got)
        return {"ok": ok, "msg": msg, "model_lib": str(model_libs[c])}

    corners = list(model_libs)
    res = run_pool([lambda c=c: job(c) for c in corners], workers)
    return dict(zip(corners, res))


def _mid(d: dict, pin: str, table: str) -> float:
    arc = next(a for a in d["arcs"] if a["related_pin"] == pin)
    vals = arc[table]
    return vals[len(d["index_1"]) // 2][len(d["index_2"]) // 2]


def report(out: Path, sch, ext, and_sim, kit_libs, area_c2, pex_text, stim, resim,
           times) -> str:
    mid_slew, mid_load = SLEWS[len(SLEWS) // 2], LOADS_FF[len(LOADS_FF) // 2] / 1000.0
    L = [f"# {CELL}: extracted vs schematic delays", "",
         f"Middle table point: input transition {mid_slew:g} ns (20-80 %), load "
         f"{mid_load:g} pF. Delays 50 %-50 %, ps. Extraction: Magic, C mode (no extresist), "
         "cthresh 0. sg13g2_and2_1 (kit) is interpolated bilinearly in the kit Liberty "
         "at the same point (same thresholds: 50 % delay, 20-80 % slew, derate 1); "
         "\"and2_1 ours\" is our characterizer on the kit's spice netlist "
         "(its A/B->X arcs beside our A/B->Q).", ""]
    has_and = bool(and_sim)
    head = "| corner | arc | schematic | extracted | ext/sch | and2_1 kit lib |"
    sep = "|---|---|---:|---:|---:|---:|"
    if has_and:
        head += " and2_1 ours |"
        sep += "---:|"
    L += [head, sep]
    for c in sch:
        klib = kit_libs[c]
        for pin in ("A", "B"):
            for edge in ("rise", "fall"):
                tb = f"cell_{edge}"
                s, e = _mid(sch[c], pin, tb), _mid(ext[c], pin, tb)
                k = bilinear(*lib_table(klib, KIT_AND, pin, tb, "X"), mid_slew, mid_load)
                row = (f"| {c} | {pin}->Q {edge} | {s * 1e3:.1f} | {e * 1e3:.1f} | {e / s:.3f} "
                       f"| {k * 1e3:.1f} |")
                if has_and:
                    row += f" {_mid(and_sim[c], pin, tb) * 1e3:.1f} |"
                L.append(row)
    L += ["", "Input capacitance (fF, mean of rise/fall):", "",
          "| corner | pin | schematic | extracted | and2_1 kit lib |" + (" and2_1 ours |" if has_and else ""),
          "|---|---|---:|---:|---:|" + ("---:|" if has_and else "")]
    for c in sch:
        klib = kit_libs[c]
        kc = lib_cell(klib, KIT_AND)
        cs = _cap_scale_pf(klib)
        for pin in ("A", "B"):
            kp = next(p for p in kc.groups("pin") if _unq(p.args[0]) == pin)
            row = (f"| {c} | {pin} | {sch[c]['pins'][pin]['capacitance'] * 1e3:.3f} "
                   f"| {ext[c]['pins'][pin]['capacitance'] * 1e3:.3f} "
                   f"| {float(_unq(kp.attr('capacitance'))) * cs * 1e3:.3f} |")
            if has_and:
                row += f" {and_sim[c]['pins'][pin]['capacitance'] * 1e3:.3f} |"
            L.append(row)
    ka = float(_unq(lib_cell(kit_libs["typ"] if "typ" in kit_libs else next(iter(kit_libs.values())),
                             KIT_AND).attr("area")))
    L += ["", f"Area: {CELL} {area_c2:g} um2 (LEF), sg13g2_and2_1 {ka:g} um2 (kit Liberty).", "",
          "## Extraction", "", "```", pex_text, "```", "",
          "## Stimulus check (extracted netlist vs Verilog model in Icarus)", ""]
    for c, r in stim.items():
        L.append(f"- {c}: {'PASS' if r['ok'] else 'FAIL'} ({r['msg']}; model from "
                 f"{Path(r['model_lib']).name})")
    L += ["", "## One arc re-simulated from scratch", "",
          "- " + (resim_text(resim) if resim else "run by the caller (CI: against the committed Liberty)"), "",
          "## Run times (s)", ""]
    L += [f"- {k}: {v:.1f}" for k, v in times.items()]
    text = "\n".join(L) + "\n"
    (out / f"{CELL}_delays.md").write_text(text)
    return text


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m skald.postlayout", description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="build/post")
    ap.add_argument("--cells", default=str(ROOT / "build" / "cells"),
                    help="folder with <cell>/<cell>.gds and .spice (python3 -m skald.build)")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--no-and2", action="store_true", help="skip our characterization of and2_1")
    ap.add_argument("--model-lib", action="append", default=[], metavar="CORNER=LIB",
                    help="Liberty for the Verilog model of the stimulus check at CORNER")
    ap.add_argument("--resim-lib", help="Liberty to check the re-simulated arc against "
                    "(default: the typ Liberty of the extracted netlist)")
    ap.add_argument("--resim-netlist", help="netlist to re-simulate (default: the extracted one)")
    ap.add_argument("--resim-only", action="store_true", help="extraction + re-sim check only")
    ap.add_argument("--no-resim", action="store_true",
                    help="leave the re-sim check to the caller (CI runs it against the committed Liberty)")
    ap.add_argument("--ext-char", help="folder with <corner>.json of the extracted netlist already "
                    "characterized (skald.views writes <out>/char/<cell>); its <cell>_pex.spice "
                    "beside the GDS is then used, not extracted again")
    a = ap.parse_args(argv)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    corners = a.corners.split(",")
    cdir = Path(a.cells) / CELL
    times = {}
    t_all = t0 = time.monotonic()
    if a.ext_char:
        pex_sp = cdir / f"{CELL}_pex.spice"
        net = parse_netlist(pex_sp.read_text(), CELL)
    else:
        pex_sp = out / f"{CELL}_pex.spice"
        net = extract(cdir / f"{CELL}.gds", CELL, pex_sp, run_root=out / "pex")
    pex_text = summary(net)
    print(pex_text)
    times["extraction"] = time.monotonic() - t0
    if len(net.devices) != 8 or not net.nonzero_caps:
        print(f"FAIL: extraction gave {len(net.devices)} devices, {len(net.nonzero_caps)} caps")
        return 1
    resim_net = Path(a.resim_netlist) if a.resim_netlist else pex_sp

    if a.resim_only:
        if not a.resim_lib:
            ap.error("--resim-only needs --resim-lib")
        r = resim_check(resim_net, a.resim_lib, out / "resim")
        print(resim_text(r))
        return 0 if r["ok"] else 1

    t0 = time.monotonic()
    area = lef_area(CELL, Path(a.cells).parent / "lef" / "skald.lef")
    if a.ext_char:
        ext = {c: json.loads((Path(a.ext_char) / f"{c}.json").read_text()) for c in corners}
    else:
        ext = characterize(pex_sp, CELL, C_ELEMENT, out / "char" / "extracted", a.workers, corners)
    times["characterize extracted"] = time.monotonic() - t0
    t0 = time.monotonic()
    sch = characterize(cdir / f"{CELL}.spice", CELL, C_ELEMENT, out / "char" / "schematic",
                       a.workers, corners)
    times["characterize schematic"] = time.monotonic() - t0
    and_sim = {}
    if not a.no_and2:
        t0 = time.monotonic()
        kit_sp = kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
        and_sim = characterize(kit_sp, KIT_AND, AND2, out / "char" / "kit", a.workers, corners)
        times["characterize sg13g2_and2_1"] = time.monotonic() - t0
    ext_libs = write_libs(ext, area, out / "lib", "extracted")
    sch_libs = write_libs(sch, area, out / "lib", "schematic")

    t0 = time.monotonic()
    model_libs = dict(sch_libs)
    model_libs.update({k: Path(v) for k, v in (m.split("=", 1) for m in a.model_lib)})
    stim = stimulus_checks(pex_sp, model_libs, out, a.workers)
    for c, r in stim.items():
        print(f"stimulus check (extracted, {c}): {'PASS' if r['ok'] else 'FAIL'}: {r['msg']}")
    times["stimulus checks"] = time.monotonic() - t0

    r = None
    if not a.no_resim:
        t0 = time.monotonic()
        rlib = Path(a.resim_lib) if a.resim_lib else ext_libs.get("typ", next(iter(ext_libs.values())))
        r = resim_check(resim_net, rlib, out / "resim")
        print(resim_text(r))
        times["re-sim check"] = time.monotonic() - t0

    kit_libs = {c: liberty.read_liberty(kit_file("libs.ref", "sg13g2_stdcell", "lib", KIT_LIBS[c]))
                for c in corners}
    times["total"] = time.monotonic() - t_all
    text = report(out, sch, ext, and_sim, kit_libs, area, pex_text, stim, r, times)
    print(text)
    (out / "postlayout.json").write_text(json.dumps(
        {"stimulus": stim, "resim": r, "times_s": times}, indent=1) + "\n")
    ok = all(x["ok"] for x in stim.values()) and (r is None or r["ok"])
    print("postlayout:", "PASS" if ok else "FAIL")
    return 0 if ok else 1


def _cli(argv=None) -> int:
    from skald.kit import NoKit
    try:
        return main(argv)
    except NoKit as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(_cli())
