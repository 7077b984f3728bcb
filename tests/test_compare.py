"""Tests of skald.fo4, of the cells-vs-kit comparison (skald.compare) and of its
independent check (skald.compare_check), on small cases of their own:

* FO4 of an inverter written for these tests (tests/cases/compare/syn_cells.spice)
  by skald.fo4 against the check's plain chain, within its limit; fan-out 1 (skald.fo4)
  and 2 (the plain chain) must miss it;
* the check's plain decks (arcs, pin capacitance, leakage) against our characterizer
  on a NAND2 written for these tests, standing for our cell and for its kit neighbour
  in a small report of skald.compare's form, through the very jobs and verdicts CI's
  step compare runs (skald.compare_check.sim_jobs); a figure off by 5 % is caught;
* the checks without simulation (the FO4 reference and its known figure, the middle
  point, the kit Liberty read and interpolated, area and transistor counts, FO4
  units, the report's files, a dual-rail cell's figures against its Liberty) on a
  report skald.compare.assemble makes from made-up views and made-up figures: each
  passes, and each is shown a copy it must refuse, just past its limit where it has one;
* a missing figure raises MissingFigure naming the cell and the figure; a missing kit
  says nokit.

CI's step compare runs the comparison and the check on the library's cells (the
figures of a run are checked there, once).  The input edges are the made-up driver
recording of tests/conftest.py.
"""
from __future__ import annotations

import copy
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from skald import cells as D
from skald import compare as C
from skald import compare_check as K
from skald.char.characterize import Characterizer
from skald.char.corners import CORNERS
from skald.char.driver import reference_driver
from skald.char.spice import run_pool
from skald.fo4 import fo4_delay
from skald.kit import NoKit, kit_file

ROOT = Path(__file__).resolve().parent.parent
NET = ROOT / "tests" / "cases" / "compare" / "syn_cells.spice"
C2_NET = ROOT / "tests" / "cases" / "skald_c2_schematic.spice"
WORKERS = 2


# ------------------------------------------------------------------ the gate near()
def test_limits_are_the_stated_ones():
    """The check's limits as skald.compare_check states them (and tests/test_compare.py
    stated them before it): never widened.  The known FO4 figures are the project notes'
    ("Kit and tool facts, measured on these machines (December 2026)", "ngspice 45")."""
    assert (K.FO4_REL, K.SIM_REL, K.SIM_ABS_PS, K.LEAK_REL, K.INTERP_REL) == (0.03, 0.03, 0.5, 0.01, 1e-4)
    assert (K.DUAL_ABS_PS, K.DUAL_ABS_FF, K.DUAL_REL_LEAK) == (0.01, 1e-3, 1e-6)
    assert K.KNOWN_FO4_PS == {"typ": 78.0, "slow": 121.0} and K.KNOWN_FO4_CELL == "sg13g2_inv_1"


@pytest.mark.parametrize("sign", [1, -1])
def test_near_just_inside_and_just_past(sign):
    """The tolerance of every check by simulation: within rel of the reference or abs,
    whichever is larger, on each side (sign), each regime."""
    ref = 100.0
    for rel, abs_ in ((K.SIM_REL, K.SIM_ABS_PS), (K.FO4_REL, 0.0), (K.LEAK_REL, 0.0)):
        lim = max(rel * ref, abs_)
        assert K.near(ref + sign * lim * (1 - 1e-6), ref, rel, abs_)
        assert not K.near(ref + sign * lim * (1 + 1e-6), ref, rel, abs_)
    ref = 10.0                                      # the absolute term governs: 0.5 ps > 3 %
    assert K.near(ref + sign * K.SIM_ABS_PS * (1 - 1e-6), ref, K.SIM_REL, K.SIM_ABS_PS)
    assert not K.near(ref + sign * K.SIM_ABS_PS * (1 + 1e-6), ref, K.SIM_REL, K.SIM_ABS_PS)


# ------------------------------------------------------------------ plain decks
@pytest.fixture(scope="module")
def small(made_up_driver, tmp_path_factory):
    """A report of skald.compare's form for one cell (the test NAND2) and its kit
    neighbour (the same circuit under another name), at typ, its figures our
    characterizer's on the test netlist at the middle point; the FO4 of the test
    inverter by skald.fo4.  Returns (figures, run folder)."""
    out = tmp_path_factory.mktemp("small")
    lg = D.logic_from_function(("A", "B"), "Y", "!(A&B)")
    ch = Characterizer(NET, "syn_nand2", lg, [C.MID_SLEW_NS], [C.MID_LOAD_PF * 1000], out_dir=out / "char",
                       workers=WORKERS, driver=reference_driver())
    (ours,), fo4 = run_pool([lambda: tuple(ch.run([CORNERS["typ"]]).values()),
                             lambda: fo4_delay(NET, "syn_inv", "A", "Y", CORNERS["typ"], out / "fo4")], 1)
    data = json.loads(ours.read_text())
    kit = dict(data, cell="syn_nand2k")
    kit_json = out / "kit_typ.json"
    kit_json.write_text(json.dumps(kit))
    rows, pins = [], []
    for pin in ("A", "B"):
        a = next(x for x in data["arcs"] if x["related_pin"] == pin)
        for d in ("rise", "fall"):
            rows.append({"arc": f"{pin}->Y {d}", "pin": pin, "kit_arc": f"{pin}->Y {d}", "kit_pin": pin,
                         "out_dir": d} | {f"{s}_{w}_ps": a[t][0][0] * 1e3 for s in ("ours", "kit")
                                          for w, t in (("delay", f"cell_{d}"), ("transition", f"{d}_transition"))})
        pins.append({"pin": pin, "kit_pin": pin, "ours_ff": data["pins"][pin]["capacitance"] * 1e3,
                     "kit_ff": data["pins"][pin]["capacitance"] * 1e3})
    leak = data["cell_leakage_power"]
    figs = {"middle_point": {"slew_ns": C.MID_SLEW_NS, "load_pf": C.MID_LOAD_PF}, "corners": ["typ"],
            "kit_spice": str(NET), "fo4": {"typ": {"ours": fo4, "kit": fo4}},
            "cells": [{"cell": "syn_nand2", "kit": "syn_nand2k", "netlist": str(NET),
                       "corners": {"typ": {"arcs": rows, "pins": pins,
                                           "leakage": {"ours_pw": leak, "kit_pw": leak},
                                           "ours_json": str(ours), "kit_json": str(kit_json)}}}]}
    return figs, out


def test_fo4_follows_the_load(small, tmp_path):
    """skald.fo4 on the test inverter: rise and fall positive, FO4 their mean; known-bad
    load: fan-out 1 must miss its FO4 by far (the plain chain's agreement with it and its
    fan-out-2 control: test_plain_decks_agree_with_the_characterizer)."""
    figs, _ = small
    r = figs["fo4"]["typ"]["ours"]
    assert r["rise_ps"] > 0 and r["fall_ps"] > 0 and (r["subckt"], r["inp"], r["out"]) == ("syn_inv", "A", "Y")
    assert r["fo4_ps"] == pytest.approx((r["rise_ps"] + r["fall_ps"]) / 2, abs=0.01)
    r1 = fo4_delay(NET, "syn_inv", "A", "Y", CORNERS["typ"], tmp_path / "fo1", fanout=1)
    print(f"\nsyn_inv typ: FO4 {r['fo4_ps']} ps, FO1 {r1['fo4_ps']} ps")
    assert not K.near(r1["fo4_ps"], r["fo4_ps"], K.FO4_REL) and r1["fo4_ps"] < 0.5 * r["fo4_ps"]


def _judged(figs, results, out):
    """The check's verdict lines on ``figs`` given the plain decks' ``results``."""
    jobs, judges, missing = K.sim_jobs(figs, out, Path("unused"))
    assert len(judges) == len(results) and missing == []
    return [j(r) for j, r in zip(judges, results)]


def test_plain_decks_agree_with_the_characterizer(small, made_up_driver):
    """The step's plain decks (FO4 chain and its fan-out-2 control, the first input's
    two arcs on each side with the four-times-load control, each side's pin
    capacitance, each side's leakage) agree with what the characterizer and skald.fo4
    gave; then a copy with each kind of figure 5 % off is refused, kind by kind, on
    the same simulations."""
    figs, out = small
    jobs, judges, missing = K.sim_jobs(figs, out / "check", made_up_driver)
    assert missing == []
    results = run_pool(jobs, WORKERS)
    verdicts = [j(r) for j, r in zip(judges, results)]
    for line, bad in verdicts:
        print(line)
        assert bad == [], line
    kinds = [ln.split()[0] for ln, _ in verdicts]
    assert kinds == ["FO4", "control", "arc", "arc", "arc", "arc", "capacitance", "capacitance",
                     "leakage", "leakage"], kinds
    # each kind of figure 5 % off (a delay, a transition, a capacitance, a leakage, FO4)
    for where, edit in (("arc", lambda f: _scale(f["cells"][0]["corners"]["typ"]["arcs"][0], "ours_delay_ps")),
                        ("arc", lambda f: _scale(f["cells"][0]["corners"]["typ"]["arcs"][1], "kit_transition_ps")),
                        ("capacitance", lambda f: _scale(f["cells"][0]["corners"]["typ"]["pins"][1], "kit_ff")),
                        ("leakage", lambda f: _scale(f["cells"][0]["corners"]["typ"]["leakage"], "ours_pw")),
                        ("FO4", lambda f: _scale(f["fo4"]["typ"]["ours"], "fo4_ps"))):
        bad = copy.deepcopy(figs)
        edit(bad)
        flagged = [ln.split()[0] for ln, b in _judged(bad, results, out / "bad") if b]
        assert flagged == [where], (where, flagged)


def _scale(d: dict, key: str, by: float = 1.05):
    d[key] *= by


# ------------------------------------------------------------------ made-up views
def _net(cell: str, src: Path, sub: str) -> str:
    """The subckt ``sub`` of ``src`` renamed ``cell`` (the made-up views' netlists)."""
    text = src.read_text()
    m = re.search(r"^\.subckt\s+%s\b.*?^\.ends.*?$" % re.escape(sub), text, re.S | re.M | re.I)
    return m.group(0).replace(f".subckt {sub}", f".subckt {cell}", 1) + "\n"


def _table(v: float) -> list[list[float]]:
    return [[round(v * (1 + i / 10 + j / 5), 6) for j in range(len(C.LOADS_FF))] for i in range(len(C.SLEWS))]


def _made_up_json(cell: str, net: Path, logic, inputs, k: int, sha: str) -> dict:
    """A characterization JSON of made-up figures (distinct per arc, table and cell)."""
    from skald.char.cells import find_arcs
    arcs = []
    for n, pin in enumerate(inputs):
        a = {"related_pin": pin, "pin": logic.output}
        for t, base in (("cell_rise", 0.05), ("cell_fall", 0.06), ("rise_transition", 0.03),
                        ("fall_transition", 0.025)):
            a[t] = _table(base + k / 100 + n / 1000)
        arcs.append(a)
    return {"cell": cell, "netlist_sha256": sha, "index_1": C.SLEWS, "index_2": [c / 1000 for c in C.LOADS_FF],
            "logic": {"inputs": list(inputs), "output": logic.output}, "arcs": arcs,
            "pins": {p: {"capacitance": 0.002 + k / 1000 + n / 10000} for n, p in enumerate(inputs)},
            "cell_leakage_power": 40.0 + k, "arcs_found": len(find_arcs(logic))}


@pytest.fixture(scope="module")
def made_up(tmp_path_factory):
    """Views of two cells (skald_inv_1, the FO4 reference, and skald_c2_1; their
    definitions, not their netlists: the test inverter and the C-element fixture stand
    for them), made-up characterizations of them and of their kit cells, made-up FO4
    figures (the kit's the known ones), assembled by skald.compare.assemble (the kit
    Liberty, LEF and spice netlist read as the step reads them).  No simulation."""
    out = tmp_path_factory.mktemp("made_up")
    views = out / "views"
    inv, c2 = D.load("skald_inv_1"), D.load("skald_c2_1")
    p = C.plan(views, [inv, c2])
    nets = {inv.name: _net(inv.name, NET, "syn_inv"), c2.name: _net(c2.name, C2_NET, "skald_c2_1")}
    lef = []
    for k, cd in enumerate((inv, c2)):
        d = views / "cells" / cd.name
        d.mkdir(parents=True)
        (d / f"{cd.name}_pex.spice").write_text(nets[cd.name])
        (d / f"{cd.name}.cdl").write_text(nets[cd.name])
        lef.append(f"MACRO {cd.name}\n  CLASS CORE ;\n  SIZE {2.4 + k * 1.44:g} BY 5.04 ;\nEND {cd.name}\n")
    (views / "lef").mkdir()
    (views / "lef" / "skald.lef").write_text("VERSION 5.8 ;\n" + "\n".join(lef) + "END LIBRARY\n")
    kit_sha = hashlib.sha256(p.kit_spice.read_bytes()).hexdigest()
    kit_chars = {}
    for k, cd in enumerate((inv, c2)):
        net = views / "cells" / cd.name / f"{cd.name}_pex.spice"
        sha = hashlib.sha256(net.read_bytes()).hexdigest()
        kl = p.kit_cells[cd.kit]
        for c in p.corners:
            (views / "char" / cd.name).mkdir(parents=True, exist_ok=True)
            (views / "char" / cd.name / f"{c}.json").write_text(json.dumps(
                _made_up_json(cd.name, net, cd.logic(), cd.inputs, k, sha)))
            kj = out / "kit" / cd.kit / f"{c}.json"
            kj.parent.mkdir(parents=True, exist_ok=True)
            kj.write_text(json.dumps(_made_up_json(cd.kit, p.kit_spice, kl, kl.inputs, 10 + k, kit_sha)))
            kit_chars.setdefault(cd.kit, {})[c] = kj
    fo4 = {c: {"ours": {"rise_ps": 100.0, "fall_ps": 120.0, "fo4_ps": 110.0, "subckt": inv.name, "inp": "A",
                        "out": "Y", "netlist": str(views / "cells" / inv.name / f"{inv.name}_pex.spice")},
               "kit": {"rise_ps": K.KNOWN_FO4_PS[c] - 2, "fall_ps": K.KNOWN_FO4_PS[c] + 2,
                       "fo4_ps": K.KNOWN_FO4_PS[c], "subckt": inv.kit, "inp": "A", "out": "Y",
                       "netlist": str(p.kit_spice)}} for c in p.corners}
    figs = C.assemble(views, p, kit_chars, fo4)
    md = C.markdown(figs, head=["(made-up figures)", ""])
    (out / "r.md").write_text(md)
    (out / "r.json").write_text(json.dumps(figs, indent=1) + "\n")
    return {"views": views, "plan": p, "kit_chars": kit_chars, "fo4": fo4, "figs": figs, "md": md,
            "out": out, "defs": [inv, c2]}


def test_made_up_report_passes_every_check_without_simulation(made_up):
    f, v = made_up["figs"], made_up["views"]
    assert K.reference_problems(f) == []
    assert K.middle_point_problems(f) == []
    assert K.kit_liberty_problems(f) == []
    assert K.area_density_problems(f, v, made_up["defs"]) == []
    assert K.fo4_unit_problems(f) == [] and K.fo4_units_control(f) == []
    assert K.report_problems(f, made_up["md"], made_up["out"] / "r.md", made_up["out"] / "r.json") == []
    assert len(f["cells"]) == 2 and [e["cell"] for e in f["density"]["cells"]] == ["skald_inv_1", "skald_c2_1"]


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("sign", [1, -1])
def test_known_fo4_just_inside_and_just_past(made_up, corner, sign):
    """The kit inverter's FO4 of a run against the known figure: within 3 % passes,
    just past fails, on each side; another reference cell or ours not extracted fails."""
    for by, ok in ((1 + sign * K.FO4_REL * (1 - 1e-4), True), (1 + sign * K.FO4_REL * (1 + 1e-4), False)):
        f = copy.deepcopy(made_up["figs"])
        f["fo4"][corner]["kit"]["fo4_ps"] = K.KNOWN_FO4_PS[corner] * by
        probs = K.reference_problems(f)
        assert (probs == []) is ok, (by, probs)
    f = copy.deepcopy(made_up["figs"])
    f["fo4"][corner]["ours"]["netlist"] = f["fo4"][corner]["ours"]["netlist"].replace("_pex.spice", ".spice")
    assert any("not on its extracted netlist" in p for p in K.reference_problems(f))
    f = copy.deepcopy(made_up["figs"])
    f["fo4_reference"]["cell"] = "sg13g2_inv_2"
    assert any("not the kit cell" in p for p in K.reference_problems(f))


def test_kit_liberty_check_refuses_the_nearest_point_and_a_figure_off(made_up):
    """The kit Liberty's value read and interpolated in the check (regexes, its own
    bilinear) against skald.compare's (skald.liberty, skald.postlayout.bilinear): the
    nearest table point instead, and a figure just past 1e-4, are refused; just inside passes."""
    f0 = made_up["figs"]
    row = f0["cells"][0]["corners"]["typ"]["arcs"][0]
    text = Path(f0["kit_liberty"]["typ"]).read_text()
    i1, i2, vals = K.lib_text_table(text, f0["cells"][0]["kit"], row["kit_pin"], f"cell_{row['out_dir']}")
    a = min(range(len(i1)), key=lambda k: abs(i1[k] - C.MID_SLEW_NS))
    b = min(range(len(i2)), key=lambda k: abs(i2[k] - C.MID_LOAD_PF))
    want = row["kit_lib_delay_ps"]
    for value, ok in ((vals[a][b] * 1e3, False), (want * (1 + 2e-4), False), (want * (1 + 0.5e-4), True)):
        f = copy.deepcopy(f0)
        f["cells"][0]["corners"]["typ"]["arcs"][0]["kit_lib_delay_ps"] = value
        assert (K.kit_liberty_problems(f) == []) is ok, (value, want)
    for key, by in (("kit_lib_ff", 1.01), ("kit_lib_pw", 1.01)):
        f = copy.deepcopy(f0)
        c = f["cells"][1]["corners"]["slow"]
        (c["pins"][0] if key == "kit_lib_ff" else c["leakage"])[key] *= by
        assert K.kit_liberty_problems(f), key
    f = copy.deepcopy(f0)
    f["cells"][0]["area_um2"]["kit"] *= 1.001
    assert K.kit_liberty_problems(f)


def test_area_density_and_middle_point_refuse_copies(made_up):
    f0, v = made_up["figs"], made_up["views"]
    for edit in (lambda f: f["cells"][1]["area_um2"].update(ours=f["cells"][1]["area_um2"]["ours"] + 0.01),
                 lambda f: f["density"]["cells"][0].update(transistors=f["density"]["cells"][0]["transistors"] + 1),
                 lambda f: f["density"]["kit"].update(n=f["density"]["kit"]["n"] - 1),
                 lambda f: f["density"]["seclib"].update(ours_per_mm2=545528)):
        f = copy.deepcopy(f0)
        edit(f)
        assert K.area_density_problems(f, v, made_up["defs"]), edit
    # every definition with devices in the density table: the library's has more
    assert any("not every cell with devices" in p for p in K.area_density_problems(f0, v))
    f = copy.deepcopy(f0)
    f["middle_point"]["slew_ns"] = C.SLEWS[0]
    assert K.middle_point_problems(f)


def test_delays_in_fo4_units(made_up):
    f = made_up["figs"]
    assert K.fo4_unit_problems(f) == []
    # known-bad: divided by our inverter's FO4 instead of the kit's (the step's control)
    assert K.fo4_units_control(f) == []
    bad = copy.deepcopy(f)
    for e in bad["cells"]:
        for r in e["corners"]["typ"]["arcs"]:
            r["ours_delay_fo4"] = r["ours_delay_ps"] / bad["fo4"]["typ"]["ours"]["fo4_ps"]
    assert K.fo4_unit_problems(bad)
    none = copy.deepcopy(f)
    for e in none["cells"]:
        for c in none["corners"]:
            for r in e["corners"][c]["arcs"]:
                r.pop("ours_delay_ps", None)
                r.pop("ours_delay_fo4", None)
    assert K.fo4_units_control(none)           # a control with nothing to change is no control


def test_report_files_refused_when_they_differ(made_up):
    f, out = made_up["figs"], made_up["out"]
    md = made_up["md"]
    assert "divided by the FO4 of sg13g2_inv_1 at that corner" in md
    (out / "bad.md").write_text(md.replace("| skald_c2_1 |", "| skald_c2_x |", 1))
    assert K.report_problems(f, md, out / "bad.md", out / "r.json")
    j = json.loads((out / "r.json").read_text())
    j["cells"][0]["area_um2"]["ours"] += 1
    (out / "bad.json").write_text(json.dumps(j))
    assert K.report_problems(f, md, out / "r.md", out / "bad.json")


def test_dual_rail_figures_against_their_liberty(made_up):
    """A dual-rail cell's report figures against its Liberty (here the committed typ
    Liberty, read, and its own figures interpolated by the test): equal passes; a delay
    just past 0.01 ps fails, just inside passes; the step's control (the Liberty 2 % off)
    is refused."""
    from skald import liberty as L
    from skald.postlayout import lib_table
    cell = "skald_san2_1"
    lib_path = ROOT / "lib" / f"{CORNERS['typ'].lib_name}.lib"
    lib = L.read_liberty(lib_path)
    mp = {"slew_ns": C.MID_SLEW_NS, "load_pf": C.MID_LOAD_PF}
    rows = []
    for pin, out in (("A0", "Z0"), ("B1", "Z1")):
        for d in ("rise", "fall"):
            r = {"arc": f"{pin}->{out} {d}"}
            for what, tb in (("delay", f"cell_{d}"), ("transition", f"{d}_transition")):
                r[f"ours_{what}_ps"] = K.interp(*lib_table(lib, cell, pin, tb, out, None),
                                                mp["slew_ns"], mp["load_pf"]) * 1e3
            rows.append(r)
    g = next(x for x in lib.groups("cell") if str(x.args[0]).strip('"') == cell)
    caps = {str(p.args[0]).strip('"'): float(str(p.attr("capacitance")).strip('"'))
            for p in g.groups("pin") if p.attr("capacitance") is not None}
    ours = made_up["out"] / "dual_typ.json"
    ours.write_text(json.dumps({"logic": {"outputs": ["Z0", "Z1"]}}))
    figs = {"middle_point": mp, "corners": ["typ"],
            "cells": [{"cell": cell, "corners": {"typ": {
                "arcs": rows, "pins": [{"pin": p, "ours_ff": caps[p] * 1e3} for p in ("A0", "B1")],
                "leakage": {"ours_pw": float(str(g.attr("cell_leakage_power")).strip('"'))},
                "ours_json": str(ours)}}}]}
    libs = {"typ": lib_path}
    n, probs = K.dual_liberty_problems(figs, libs)
    assert n == 4 * 2 + 2 + 1 and probs == []
    assert len(K.dual_liberty_problems(figs, libs, scale=1.02)[1]) == n
    for off, ok in ((K.DUAL_ABS_PS * 1.01, False), (K.DUAL_ABS_PS * 0.99, True)):
        for sign in (1, -1):
            f = copy.deepcopy(figs)
            f["cells"][0]["corners"]["typ"]["arcs"][2]["ours_transition_ps"] += sign * off
            assert (K.dual_liberty_problems(f, libs)[1] == []) is ok, (off, sign)
    # a single-rail entry (one output) is not the dual check's
    ours.write_text(json.dumps({"logic": {"output": "Z0"}}))
    assert K.dual_liberty_problems(figs, libs) == (0, [])


# ------------------------------------------------------------------ missing figures
def _views_copy(views: Path, dst: Path) -> Path:
    shutil.copytree(views, dst)
    return dst


def _damage_arc(v: Path, figs):
    e = figs["cells"][0]
    p = v / "char" / e["cell"] / "typ.json"
    d = json.loads(p.read_text())
    del d["arcs"][0]["cell_rise"]
    p.write_text(json.dumps(d))
    return e["cell"], "cell_rise"


def _damage_cap(v: Path, figs):
    e = figs["cells"][0]
    p = v / "char" / e["cell"] / "slow.json"
    d = json.loads(p.read_text())
    pin = e["corners"]["slow"]["pins"][-1]["pin"]
    del d["pins"][pin]["capacitance"]
    p.write_text(json.dumps(d))
    return e["cell"], f"input capacitance of pin {pin}"


def _damage_leak(v: Path, figs):
    e = figs["cells"][-1]
    p = v / "char" / e["cell"] / "typ.json"
    d = json.loads(p.read_text())
    del d["cell_leakage_power"]
    p.write_text(json.dumps(d))
    return e["cell"], "cell_leakage_power"


def _damage_json(v: Path, figs):
    e = figs["cells"][0]
    (v / "char" / e["cell"] / "slow.json").unlink()
    return e["cell"], "characterization at slow"


def _damage_lef(v: Path, figs):
    e = figs["cells"][0]
    p = v / "lef" / "skald.lef"
    p.write_text(re.sub(r"^(MACRO|END) %s$" % re.escape(e["cell"]), r"\1 renamed_macro", p.read_text(), flags=re.M))
    return e["cell"], "area"


def _damage_netlist(v: Path, figs):
    e = figs["cells"][0]
    p = v / "cells" / e["cell"] / f"{e['cell']}_pex.spice"
    p.write_text(p.read_text() + "* changed after characterization\n")
    return e["cell"], "characterization of the extracted netlist"


@pytest.mark.parametrize("damage", [_damage_arc, _damage_cap, _damage_leak, _damage_json, _damage_lef,
                                    _damage_netlist])
def test_missing_figure_is_loud(made_up, tmp_path, damage):
    figs, p = made_up["figs"], made_up["plan"]
    good = C.assemble(_views_copy(made_up["views"], tmp_path / "good"), p, made_up["kit_chars"], made_up["fo4"])
    for a, b in zip(good["cells"], figs["cells"], strict=True):    # the undamaged copy gives the report's
        for c in figs["corners"]:
            for k in ("arcs", "pins", "leakage"):
                assert a["corners"][c][k] == b["corners"][c][k], (a["cell"], c, k)
    v = _views_copy(made_up["views"], tmp_path / "bad")
    cell, figure = damage(v, figs)
    with pytest.raises(C.MissingFigure) as ei:
        C.assemble(v, p, made_up["kit_chars"], made_up["fo4"])
    msg = str(ei.value)
    assert cell in msg and figure in msg, msg


def test_missing_fo4_is_loud(made_up):
    fo4 = copy.deepcopy(made_up["fo4"])
    del fo4["slow"]["kit"]
    with pytest.raises(C.MissingFigure, match=r"%s: FO4 at slow" % made_up["figs"]["fo4_reference"]["cell"]):
        C.assemble(made_up["views"], made_up["plan"], made_up["kit_chars"], fo4)


# ------------------------------------------------------------------ nokit
def test_nokit(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    net = tmp_path / "x.spice"
    net.write_text(".subckt x A Y VDD VSS\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(NoKit, match="nokit"):
        fo4_delay(net, "x", "A", "Y", CORNERS["typ"], tmp_path / "fo4")
    assert not (tmp_path / "fo4").exists()
    env = dict(os.environ, PDK_ROOT=str(empty))
    r = subprocess.run([sys.executable, "-m", "skald.compare", "--views", str(tmp_path / "v"),
                        "--out", str(tmp_path / "out")], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "nokit" in r.stderr, r.stderr
    assert not (tmp_path / "out").exists()


def test_kit_present():
    assert kit_file(*C.KIT_SPICE).is_file()      # NoKit: 'nokit: ...' when $PDK_ROOT has no kit
