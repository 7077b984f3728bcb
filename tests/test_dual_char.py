"""A dual-rail AND written for these tests (tests/cases/dual/syn_and.spice: Z = A AND B,
four-phase, 21 transistors; not a Skald cell) characterized at typ on a 1 x 2 table, its
Liberty read by OpenSTA, its Verilog model run in Icarus and, through skald.postlayout's
stimulus check, set against ngspice on the same netlist through every four-phase step;
one arc re-simulated.  Expectations are worked out from the AND's truth table (Z = A AND
B, rails [false, true], spacer both low) and the four-phase protocol.  The input edges
are the made-up driver recording of tests/conftest.py.

What these tests once proved on skald_san2_1's schematic now runs on the library's cells
in CI: the schematic's codes of an arc within 0.5 % of each other and its rails' arcs
alike (step postlayout), its characterization (step char) and its Liberty (libcheck).

Needs the kit, ngspice, OpenSTA and Icarus.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import time
from itertools import permutations, product
from pathlib import Path

import pytest

from skald import cells as D
from skald import liberty
from skald.char.characterize import Characterizer
from skald.char.corners import CORNERS
from skald.char.driver import reference_driver
from skald.dual import Dual
from skald.verilog_model import icarus_sequence, library_models

ROOT = Path(__file__).resolve().parent.parent
CELL = "syn_and"
NETLIST = ROOT / "tests" / "cases" / "dual" / "syn_and.spice"
SLEWS, LOADS_FF = [0.08], [2, 8]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
AREA = 40.32            # any area
PINS = {"A0": "input", "A1": "input", "B0": "input", "B1": "input", "Z0": "output", "Z1": "output"}
DUAL = {"pairs": {"A": ["A0", "A1"], "B": ["B0", "B1"], "Z": ["Z0", "Z1"]}, "function": {"Z": "A*B"}}
SAN2 = "skald_san2_1"    # the library's dual-rail AND: its definition (no simulation)
RAILS = {"A": (0, 1), "B": (2, 3)}
# from the truth table and the protocol: (input rail, output rail) of each arc, and the
# other input rails during the rising edge (the other pair already valid)
ARCS = {("A0", "Z0"): {"A1": 0, "B0": 1, "B1": 0}, ("B0", "Z0"): {"A0": 1, "A1": 0, "B1": 0},
        ("A1", "Z0"): {"A0": 0, "B0": 1, "B1": 0}, ("B1", "Z0"): {"A0": 1, "A1": 0, "B0": 0},
        ("A1", "Z1"): {"A0": 0, "B0": 0, "B1": 1}, ("B1", "Z1"): {"A0": 0, "A1": 1, "B0": 0}}


def logic() -> Dual:
    return Dual(PINS, DUAL, CELL)


def dual_definition() -> Path:
    here = [p for p in (ROOT / "cells" / f"{SAN2}.toml", ROOT / "cells" / "pending" / f"{SAN2}.toml")
            if p.is_file()]
    assert len(here) == 1, here
    return here[0]


def and_outputs(outs, vec):
    """The AND's output rails (Z0, Z1) after input rails (A0, A1, B0, B1)."""
    a0, a1, b0, b1 = vec
    if not any(vec):
        return (0, 0)
    if (a0 or a1) and (b0 or b1):
        return (0, 1) if (a1 and b1) else (1, 0)
    return outs


def four_phase_steps():
    """Every code, arriving in both orders, returning in both orders (the four-phase
    protocol, enumerated here apart from skald.dual)."""
    steps = [(0, 0, 0, 0)]
    for order in permutations("AB"):
        for a, b in product((0, 1), repeat=2):
            code = {"A": a, "B": b}
            for back in permutations("AB"):
                v = [0, 0, 0, 0]
                for p in order:
                    v[RAILS[p][code[p]]] = 1
                    steps.append(tuple(v))
                for p in back:
                    v[RAILS[p][code[p]]] = 0
                    steps.append(tuple(v))
    return steps


def and_states():
    """(input rails, output rails) of every settled four-phase state."""
    outs, out = (0, 0), set()
    for v in four_phase_steps():
        outs = and_outputs(outs, v)
        out.add((v, outs))
    return out


@pytest.fixture(scope="module")
def san2(tmp_path_factory, made_up_driver):
    """The synthetic AND characterized (its name kept from when it was skald_san2_1)."""
    assert Path(PDK_ROOT, "ihp-sg13g2").is_dir(), f"nokit: no ihp-sg13g2 under PDK_ROOT={PDK_ROOT}"
    out = tmp_path_factory.mktemp("syn_and")
    net = NETLIST
    ch = Characterizer(net, CELL, logic(), SLEWS, LOADS_FF, out_dir=out / "char", workers=2,
                       driver=reference_driver())
    t0 = time.monotonic()
    paths = ch.run([CORNERS["typ"]])
    print(f"\ncharacterization of {CELL}, typ, 1x2: {time.monotonic() - t0:.1f} s")
    d = json.loads(paths["typ"].read_text())
    lib = out / "syn_and_typ.lib"
    lib.write_text(liberty.write_liberty([d], {CELL: AREA}, {"skald_fill_1": 2.4192}))
    model = out / "syn_and_typ.v"
    model.write_text(library_models(lib))
    return {"dir": out, "netlist": net, "data": d, "lib": lib, "model": model}


def test_arcs_and_tables(san2):
    d = san2["data"]
    assert d["index_1"] == SLEWS and d["index_2"] == [c / 1000 for c in LOADS_FF]
    got = {(a["related_pin"], a["pin"]): a for a in d["arcs"]}
    assert set(got) == set(ARCS) and len(d["arcs"]) == 6
    for (pin, out), a in got.items():
        assert a["timing_sense"] == "positive_unate"
        assert a["conditions"]["rise"]["others"] == ARCS[(pin, out)]
        assert a["conditions"]["fall"]["others"] == {r: 0 for r in ("A0", "A1", "B0", "B1") if r != pin}
        for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for row in a[tab]:
                assert all(0 < x < 1.5 for x in row) and row == sorted(row), (pin, out, tab, row)
    # the arcs that two codes switch (from the truth table: A0 -> Z0 with B = 0 or 1,
    # B0 -> Z0 with A = 0 or 1) hold each code's tables and, as their own, the worst
    two = {("A0", "Z0"): [{"A": 0, "B": 0}, {"A": 0, "B": 1}], ("B0", "Z0"): [{"A": 0, "B": 0}, {"A": 1, "B": 0}]}
    for key, a in got.items():
        if key not in two:
            assert "codes" not in a, key
            continue
        assert [c["code"] for c in a["codes"]] == two[key]
        for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert a[tab] == [[max(c[tab][i][j] for c in a["codes"]) for j in range(len(LOADS_FF))]
                              for i in range(len(SLEWS))], (key, tab)
        # the codes measured apart: not one table for both (the library's members hold
        # theirs within 0.5 % on the schematic: CI's step postlayout checks it)
        assert a["codes"][0]["cell_rise"] != a["codes"][1]["cell_rise"], key


def test_pins_and_leakage(san2):
    d = san2["data"]
    for pin in ("A0", "A1", "B0", "B1"):
        p = d["pins"][pin]
        assert p["direction"] == "input" and 0.002 < p["capacitance"] < 0.015, (pin, p["capacitance"])
        assert p["rise_capacitance_range"][0] <= p["rise_capacitance"] <= p["rise_capacitance_range"][1]
    assert d["pins"]["Z0"] == d["pins"]["Z1"] == {"direction": "output", "max_capacitance": LOADS_FF[-1] / 1000}
    names = ("A0", "A1", "B0", "B1", "Z0", "Z1")
    whens = {lk["when"] for lk in d["leakage"]}
    want = {"&".join(n if b else "!" + n for n, b in zip(names, v + o)) for v, o in and_states()}
    assert whens == want and len(want) == 15
    vals = [lk["value"] for lk in d["leakage"]]
    assert all(0 < v < 1e5 for v in vals)
    assert d["cell_leakage_power"] == pytest.approx(sum(vals) / len(vals), rel=1e-4)
    assert d["logic"]["outputs"] == ["Z0", "Z1"] and d["logic"]["states"] == ["IZ0", "IZ1"]


def test_liberty_and_opensta(san2, tmp_path):
    lib = liberty.read_liberty(san2["lib"])
    cell = next(c for c in lib.groups("cell") if c.args[0] == CELL)
    st = cell.groups("statetable")
    assert len(st) == 1 and st[0].args == ["A0 A1 B0 B1", "IZ0 IZ1"]
    pins = {p.args[0]: p for p in cell.groups("pin")}
    assert set(pins) == {"A0", "A1", "B0", "B1", "Z0", "Z1"}
    for o in ("Z0", "Z1"):
        assert pins[o].attr("internal_node") == f"I{o}" and pins[o].attr("state_function") is None
        rel = {t.attr("related_pin") for t in pins[o].groups("timing")}
        assert rel == {p for p, z in ARCS if z == o}
    (tmp_path / "top.v").write_text("""module top (a0, a1, b0, b1, c0, c1, y0, y1);
  input a0, a1, b0, b1, c0, c1;
  output y0, y1;
  wire z0, z1;
  syn_and u1 (.A0(a0), .A1(a1), .B0(b0), .B1(b1), .Z0(z0), .Z1(z1));
  syn_and u2 (.A0(z0), .A1(z1), .B0(c0), .B1(c1), .Z0(y0), .Z1(y1));
  syn_and u3 (.A0(a0), .A1(a1), .B0(c0), .B1(c1), .Z0(), .Z1());
endmodule
""")
    (tmp_path / "run.tcl").write_text(f"""read_liberty {san2['lib']}
read_verilog top.v
link_design top
create_clock -name vclk -period 2
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.08 [all_inputs]
set_load 0.008 [get_ports y1]
report_checks -path_delay max -digits 5
report_checks -rise_from [get_ports c1] -to [get_ports y1] -digits 5
""")
    r = subprocess.run(["sta", "-no_init", "-exit", "run.tcl"], cwd=tmp_path, capture_output=True, text=True)
    log = r.stdout + r.stderr
    assert r.returncode == 0, log
    assert not re.search(r"warning|error", log, re.I), log
    assert "u2/Z1 (syn_and)" in log and "slack (MET)" in log, log
    # c1 -> u2/Z1 -> y1 at input slew 0.08 ns and load 0.008 pF: a table entry
    arc = next(a for a in san2["data"]["arcs"] if (a["related_pin"], a["pin"]) == ("B1", "Z1"))
    m = re.search(r"([\d.]+)\s+([\d.]+) \^ y1 \(out\)", log)
    assert m, log
    assert float(m.group(2)) == pytest.approx(arc["cell_rise"][0][1], abs=2e-5)


def _stimulus(path: Path, steps, step_ns: float = 2.0) -> Path:
    lines = ["# four-phase sequences, every code in both orders (tests/test_dual_char.py)", "time_ns A0 A1 B0 B1"]
    lines += [f"{k * step_ns:g} " + " ".join(map(str, v)) for k, v in enumerate(steps)]
    path.write_text("\n".join(lines) + "\n")
    return path


def _expected(steps):
    outs, res = (0, 0), []
    for v in steps:
        outs = and_outputs(outs, v)
        res.append("".join(map(str, outs)))
    return res


def test_verilog_model(san2, tmp_path):
    text = san2["model"].read_text()
    lib = liberty.read_liberty(san2["lib"])
    cell = next(c for c in lib.groups("cell") if c.args[0] == CELL)
    for a in san2["data"]["arcs"]:
        r, f = a["cell_rise"][0][1], a["cell_fall"][0][1]
        assert f"({a['related_pin']} => {a['pin']}) = ({r:.3f}, {f:.3f});" in text
    assert "buf (Z0, IZ0);" in text and "buf (Z1, IZ1);" in text
    assert cell.groups("statetable")
    steps = four_phase_steps()
    stim = _stimulus(tmp_path / "stim.txt", steps)
    seq = icarus_sequence(san2["model"], CELL, stim, tmp_path / "iv", output=["Z0", "Z1"])
    assert [q for _, q in seq] == _expected(steps)


def test_verilog_model_catches_a_changed_row(san2, tmp_path):
    text = san2["lib"].read_text().replace("H L L H : - - : H N", "H L L H : - - : N H")
    assert text != san2["lib"].read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    steps = four_phase_steps()
    stim = _stimulus(tmp_path / "stim.txt", steps)
    seq = icarus_sequence(bad, CELL, stim, tmp_path / "iv", output=["Z0", "Z1"])
    assert [q for _, q in seq] != _expected(steps)


def test_postlayout_stimulus_check_and_swap(san2, tmp_path):
    """skald.postlayout's stimulus check (the four-phase walk, every output rail, ngspice
    against the model) passes on the netlist and catches A0 and A1 swapped inside it
    (skald.damage.swap_ports, as CI's schematic swap does).  Its stimulus takes every
    step of every four-phase sequence enumerated here (four_phase_steps) from the state
    that sequence reaches, so ngspice follows the model, and the model the truth table
    (test_verilog_model), on each of them."""
    from skald.char.stimulus import read_stimulus
    from skald.damage import swap_changes_logic, swap_ports
    from skald.postlayout import stimulus_checks
    from skald.char.spice import run_pool
    assert swap_changes_logic(logic(), "A0", "A1")
    bad_net = swap_ports(san2["netlist"], CELL, "A0", "A1", tmp_path / "swap" / f"{CELL}.spice")
    ok, bad = (r["typ"] for r in run_pool(
        [lambda net=net, d=d: stimulus_checks(net, CELL, logic(), {"typ": san2["lib"]}, tmp_path / d, 1)
         for net, d in ((san2["netlist"], "ok"), (bad_net, "bad"))], 2))
    assert ok["ok"], ok["msg"]
    _, steps = read_stimulus(tmp_path / "ok" / "stimulus.txt")
    assert _moves([tuple(v) for _, v in steps]) >= _moves(four_phase_steps())
    assert not bad["ok"], bad["msg"]


def _moves(steps) -> set:
    """(input rails, output rails) -> next input rails of each step of a sequence from
    all-spacer, the outputs from the truth table."""
    outs, res = (0, 0), set()
    for a, b in zip(steps, steps[1:]):
        outs = and_outputs(outs, a)
        res.add((a, outs, b))
    return res


def test_resim_one_arc(san2, tmp_path):
    """One arc re-simulated from scratch (skald.postlayout.resim_check) against the
    Liberty written from the same netlist: within 5 % or 2 ps; halved: caught."""
    from skald.postlayout import resim_check
    lg = logic()
    r = resim_check(san2["netlist"], san2["lib"], tmp_path / "rs", CELL, lg, index=(0, 1))
    # A0 -> Z0 rises through codes 00 and 01: the first code's group (B valid at 0)
    assert r["arc"] == "A0->Z0 when B0&!B1" and r["ok"], r
    text = san2["lib"].read_text()
    arc = next(a for a in san2["data"]["arcs"] if (a["related_pin"], a["pin"]) == ("A0", "Z0"))
    v = arc["codes"][0]["cell_rise"][0][1]
    old = liberty._num(v)
    at = text.index("values", text.index("cell_rise", text.index('when : "B0&!B1"')))
    assert old in text[at:at + 200], old
    bad = tmp_path / "halved.lib"
    bad.write_text("/* deliberate test bug: one cell_rise value halved */\n" + text[:at]
                   + text[at:].replace(old, liberty._num(v / 2), 1))
    r = resim_check(san2["netlist"], bad, tmp_path / "rs2", CELL, lg, index=(0, 1))
    assert not r["ok"] and not r["figures"][0]["ok"], r


def test_kit_comparison_rows_of_a_dual_cell(tmp_path, monkeypatch):
    """skald.compare sets each arc of the dual-rail cell (input rail -> output rail)
    beside the kit arc of the pins its rails map onto (kit_pins: A0, A1 -> A, ...),
    each row with the figure of its own arc.  Our figures here are made up (one
    distinct value per arc and table), the kit's are the kit Liberty's."""
    import hashlib
    from skald import compare as C
    from skald.kit import kit_file
    cd = D.load(dual_definition())
    views = tmp_path / "views"
    (views / "lef").mkdir(parents=True)
    lef = re.sub(rf"^MACRO {SAN2}\n.*?^END {SAN2}\n", "", (ROOT / "lef" / "skald.lef").read_text(),
                 flags=re.S | re.M)         # the cell once (a LEF with a MACRO twice does not read)
    (views / "lef" / "skald.lef").write_text(
        lef.replace("END LIBRARY", "")
        + f"MACRO {SAN2}\n  CLASS CORE ;\n  SIZE 8.64 BY 5.04 ;\nEND {SAN2}\n\nEND LIBRARY\n")
    net = views / "cells" / SAN2 / f"{SAN2}_pex.spice"
    net.parent.mkdir(parents=True)
    net.write_text(f".subckt {SAN2} A0 A1 B0 B1 Z0 Z1 VDD VSS\n.ends\n")
    i1, i2 = C.SLEWS, [c / 1000 for c in C.LOADS_FF]

    def table(v):
        return [[v] * len(i2) for _ in i1]

    arcs = []
    for k, (pin, out) in enumerate(sorted(ARCS)):
        arcs.append({"related_pin": pin, "pin": out, "timing_sense": "positive_unate",
                     "cell_rise": table(0.1 + k / 100), "cell_fall": table(0.2 + k / 100),
                     "rise_transition": table(0.3 + k / 100), "fall_transition": table(0.4 + k / 100)})
    pins = {p: {"capacitance": 0.005 + k / 1000} for k, p in enumerate(("A0", "A1", "B0", "B1"))}
    ours = {"cell": SAN2, "netlist_sha256": hashlib.sha256(net.read_bytes()).hexdigest(),
            "index_1": i1, "index_2": i2, "arcs": arcs, "pins": pins, "cell_leakage_power": 1000.0}
    (views / "char" / SAN2).mkdir(parents=True)
    (views / "char" / SAN2 / "typ.json").write_text(json.dumps(ours))
    kit_sp = kit_file(*C.KIT_SPICE)
    kd = {"cell": cd.kit, "netlist_sha256": hashlib.sha256(kit_sp.read_bytes()).hexdigest(),
          "index_1": i1, "index_2": i2, "cell_leakage_power": 500.0,
          "arcs": [{"related_pin": p, "pin": "X", **{t: table(v) for t, v in
                    (("cell_rise", 0.05), ("cell_fall", 0.06), ("rise_transition", 0.07),
                     ("fall_transition", 0.08))}} for p in ("A", "B")],
          "pins": {"A": {"capacitance": 0.002}, "B": {"capacitance": 0.0021}}}
    kjson = tmp_path / "kit_typ.json"
    kjson.write_text(json.dumps(kd))
    klib_path = kit_file(*C.KIT_LIB_DIR, C.KIT_LIBS["typ"])
    klib = liberty.read_liberty(klib_path)
    inv = C.reference_inverter(D.library())
    plan = C.Plan([cd, inv], inv, [cd], {cd.kit: C.kit_logic(klib, cd)}, ["typ"], kit_sp,
                  {"typ": klib}, {"typ": klib_path}, kit_file(*C.KIT_LEF))
    fo4 = {"typ": {w: {"rise_ps": 20.0, "fall_ps": 20.0, "fo4_ps": 20.0} for w in ("ours", "kit")}}
    # the transistor density has its own tests (tests/test_density.py, test_compare.py);
    # these made-up views hold no netlists to count
    monkeypatch.setattr(C, "density_figures", lambda views, p: {})
    got = C.assemble(views, plan, {cd.kit: {"typ": kjson}}, fo4)
    rows = got["cells"][0]["corners"]["typ"]["arcs"]
    assert [r["arc"] for r in rows] == [f"{p}->{o} {d}" for o in ("Z0", "Z1") for p in ("A0", "A1", "B0", "B1")
                                        for d in ("rise", "fall") if (p, o) in ARCS]
    for r in rows:
        pin, rest = r["arc"].split("->")
        out, d = rest.split()
        k = sorted(ARCS).index((pin, out))
        base = {"rise": 0.1, "fall": 0.2}[d]
        assert r["ours_delay_ps"] == pytest.approx((base + k / 100) * 1e3)
        assert r["ours_transition_ps"] == pytest.approx((base + 0.2 + k / 100) * 1e3)
        assert r["kit_arc"] == f"{cd.kit_pins[pin]}->X {d}"
        assert r["kit_delay_ps"] == pytest.approx({"rise": 50.0, "fall": 60.0}[d])
        assert r["kit_lib_delay_ps"] > 0
    assert [p["kit_pin"] for p in got["cells"][0]["corners"]["typ"]["pins"]] == ["A", "A", "B", "B"]
    assert got["cells"][0]["area_um2"]["ours"] == pytest.approx(8.64 * 5.04)


def test_kit_neighbour_and_pins():
    """kit names sg13g2_and2_1 of the kit Liberty and kit_pins map the rails onto its pins."""
    from skald import compare as C
    from skald.kit import kit_file
    klib = liberty.read_liberty(kit_file(*C.KIT_LIB_DIR, C.KIT_LIBS["typ"]))
    cd = D.load(dual_definition())
    D.check_kit(cd, klib)
    bad = D.load(dual_definition())
    bad.kit_pins = dict(bad.kit_pins, Z1="Y")
    with pytest.raises(D.DefError, match="has no pin Y"):
        D.check_kit(bad, klib)


def _even(data: dict, v: float = 0.2) -> dict:
    """A copy of a characterization JSON with every delay (and every code's) set to v at
    every table point: a perfectly symmetric cell."""
    d = json.loads(json.dumps(data))
    for a in d["arcs"]:
        for t in ("cell_rise", "cell_fall"):
            if t in a:
                a[t] = [[v] * len(d["index_2"]) for _ in d["index_1"]]
        for c in a.get("codes", []):
            for t in ("cell_rise", "cell_fall"):
                c[t] = [[v] * len(d["index_2"]) for _ in d["index_1"]]
    return d


@pytest.mark.parametrize("order", [1, -1])
def test_schematic_symmetry_just_inside_and_just_past(san2, order):
    """CI's step postlayout checks the library's dual-rail cells on their schematics
    (skald.postlayout.schematic_symmetry): the codes of an arc within 0.5 % of the
    smallest, an arc and its rail-swapped image within 10 % of the smaller.  Here on the
    AND's characterization with made-up delays: just inside passes, just past fails,
    with the larger figure on either side (order)."""
    from skald.postlayout import CODES_REL, MIRROR_REL, schematic_symmetry
    # the limits as the tests of skald_san2_1's and skald_wchbt0_1's schematics had them
    assert (CODES_REL, MIRROR_REL) == (0.005, {"dual": 0.10, "stage": 0.05})
    j = len(LOADS_FF) // 2
    d = _even(san2["data"])
    lines, probs = schematic_symmetry(CELL, logic(), d, "typ")
    assert probs == [] and len(lines) == 2 + 4, lines       # two arcs with codes; two images, rise and fall
    assert [l.split(" typ ")[1].split(":")[0] for l in lines if "mirror" in l] == [
        "A0->Z0 against A1->Z1 cell_rise", "A0->Z0 against A1->Z1 cell_fall",
        "B0->Z0 against B1->Z1 cell_rise", "B0->Z0 against B1->Z1 cell_fall"]
    for rel, ok in ((CODES_REL * (1 - 1e-4), True), (CODES_REL * (1 + 1e-4), False)):
        d = _even(san2["data"])
        a = next(x for x in d["arcs"] if (x["related_pin"], x["pin"]) == ("B0", "Z0"))
        a["codes"][(1 - order) // 2]["cell_rise"][0][j] = 0.2 * (1 + rel)
        _, probs = schematic_symmetry(CELL, logic(), d, "typ")
        assert (probs == []) is ok, (rel, probs)
        assert ok or "schematic codes syn_and typ B0->Z0 rise" in probs[0]
    for rel, ok in ((MIRROR_REL["dual"] * (1 - 1e-4), True), (MIRROR_REL["dual"] * (1 + 1e-4), False)):
        d = _even(san2["data"])
        a = next(x for x in d["arcs"] if (x["related_pin"], x["pin"]) == (("A1", "Z1") if order == 1 else ("A0", "Z0")))
        a["cell_fall"][0][j] = 0.2 * (1 + rel)
        _, probs = schematic_symmetry(CELL, logic(), d, "typ")
        assert (probs == []) is ok, (rel, probs)
        assert ok or "A0->Z0 against A1->Z1 cell_fall" in probs[0]


@pytest.mark.parametrize("garble", ["no image", "table in one only"])
def test_schematic_symmetry_that_cannot_judge_fails(san2, garble):
    """The symmetry check with nothing to compare fails (a check that cannot run is no
    pass): every rail image's arc removed, or one table of an arc and not of its image."""
    from skald.postlayout import schematic_symmetry
    d = _even(san2["data"])
    if garble == "no image":
        d["arcs"] = [a for a in d["arcs"] if a["pin"] != "Z1"]
        want = "no arc with its rail image to compare"
    else:
        a = next(x for x in d["arcs"] if (x["related_pin"], x["pin"]) == ("A1", "Z1"))
        del a["cell_fall"]
        want = "cell_fall in only one of them"
    _, probs = schematic_symmetry(CELL, logic(), d, "typ")
    assert probs and any(want in p for p in probs), probs
