"""Tests of the characterizer, Liberty writer/compare, Verilog model and the
stimulus checks, on the C-element written for the tests (tests/cases/
skald_c2_schematic.spice, an 8-transistor schematic fixture; ngspice, OpenSTA, Icarus).

The characterization (2 corners, 2x2 tables) runs once per session; its wall
time is printed (reported, not judged).
"""
from __future__ import annotations

import json
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

from skald import liberty
from skald.char.cells import C_ELEMENT, cover_walk, find_arcs
from skald.char.characterize import Characterizer
from skald.char.corners import CORNERS
from skald.char.netlist import subckt_ports
from skald.char.stimulus import compare_sequences, read_stimulus, spice_sequence
from skald.verilog_model import icarus_sequence, library_models

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIXTURE = CASES / "skald_c2_schematic.spice"
STIMULUS = CASES / "c2_stimulus.txt"
AREA_C2 = 8 * 0.48 * 5.04        # 19.3536 um2, until the LEF gives it
AREA_FILL1 = 0.48 * 5.04
WORKERS = 2
SLEWS, LOADS_FF = [0.02, 0.08], [2, 8]      # the second of each: the tables' middle point

# Q sampled at 80 % of each 2 ns step of c2_stimulus.txt, worked out from the C-element
# rule (both high -> 1, both low -> 0, otherwise hold).
EXPECTED_Q = [
    (1.6, "0"),   # 00
    (3.6, "0"),   # 01 hold 0
    (5.6, "0"),   # 00
    (7.6, "0"),   # 10 hold 0
    (9.6, "0"),   # 00
    (11.6, "0"),  # 01 hold 0
    (13.6, "1"),  # 11
    (15.6, "1"),  # 01 hold 1
    (17.6, "1"),  # 11
    (19.6, "1"),  # 10 hold 1
    (21.6, "1"),  # 11
    (23.6, "1"),  # 10 hold 1
    (25.6, "0"),  # 00
    (27.6, "0"),  # 10 hold 0
    (29.6, "1"),  # 11
    (31.6, "1"),  # 01 hold 1
    (33.6, "0"),  # 00
]


@pytest.fixture(scope="session")
def build(tmp_path_factory):
    out = tmp_path_factory.mktemp("char")
    ch = Characterizer(FIXTURE, "skald_c2_1", C_ELEMENT, SLEWS, LOADS_FF, out_dir=out, workers=WORKERS)
    t0 = time.monotonic()
    paths = ch.run([CORNERS["typ"], CORNERS["slow"]])
    secs = time.monotonic() - t0
    print(f"\ncharacterization of skald_c2_1, 2 corners, 2x2: {secs:.1f} s with {WORKERS} workers")
    libs = {}
    for c, p in paths.items():
        d = json.loads(p.read_text())
        lib = out / f"{d['corner']['lib_name']}.lib"
        lib.write_text(liberty.write_liberty([d], {"skald_c2_1": AREA_C2},
                                             {"skald_fill_1": AREA_FILL1}))
        libs[c] = lib
    return {"dir": out, "json": paths, "libs": libs, "seconds": secs}


def _data(build, corner):
    return json.loads(build["json"][corner].read_text())


# ------------------------------------------------------------ logic helpers

def test_c_element_arcs_are_sensitised_like_a_c_element():
    arcs = {(a.pin, a.out_dir): a for a in find_arcs(C_ELEMENT)}
    assert set(arcs) == {("A", "rise"), ("A", "fall"), ("B", "rise"), ("B", "fall")}
    assert arcs[("A", "rise")].others == {"B": 1} and arcs[("A", "rise")].in_dir == "rise"
    assert arcs[("A", "fall")].others == {"B": 0}
    assert arcs[("B", "rise")].others == {"A": 1}
    # setup starts from a determined vector (A == B) and ends in the start state
    assert arcs[("A", "rise")].setup == [(0, 0), (0, 1)]
    assert arcs[("B", "fall")].setup == [(1, 1), (0, 1)]


def test_cover_walk_takes_every_single_input_change():
    walk = cover_walk(C_ELEMENT)
    q, taken = C_ELEMENT.next_q(walk[0], None), set()
    for a, b in zip(walk, walk[1:]):
        assert sum(x != y for x, y in zip(a, b)) == 1
        taken.add((a, q, b))
        q = C_ELEMENT.next_q(b, q)
    assert len(taken) == 12  # 6 reachable (inputs, Q) states x 2 inputs


def test_stimulus_file_covers_every_transition():
    pins, steps = read_stimulus(STIMULUS)
    assert pins == ["A", "B"]
    q, taken = 0, set()
    for (_, a), (_, b) in zip(steps, steps[1:]):
        assert sum(x != y for x, y in zip(a, b)) == 1
        taken.add((a, q, b))
        q = C_ELEMENT.next_q(b, q)
    assert len(taken) == 12


# --------------------------------------------------------- characterization

def test_characterization_figures(build):
    for corner in ("typ", "slow"):
        d = _data(build, corner)
        assert d["index_1"] == SLEWS
        assert d["index_2"] == [c / 1000 for c in LOADS_FF]
        for arc in d["arcs"]:
            assert arc["timing_sense"] == "positive_unate"
            for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for row in arc[tab]:
                    assert all(0 < x < 1.0 for x in row), (corner, tab, row)
                    assert row == sorted(row), (corner, tab, "not rising with load")
        for pin in ("A", "B"):
            c = d["pins"][pin]["capacitance"]
            assert 0.001 < c < 0.008, (pin, c)
        assert 0 < d["cell_leakage_power"] < 1e5
    typ, slow = _data(build, "typ"), _data(build, "slow")
    assert slow["arcs"][0]["cell_rise"][1][1] > typ["arcs"][0]["cell_rise"][1][1]


def test_split_arc_runs_equal_the_one_run_deck(build, tmp_path):
    """The characterizer's arc runs (setup run, then the measured edge from the voltages
    of its end: the session's characterization) against the one-run deck of the
    re-simulation check, one arc of each edge at both slews, typ: delays and
    transitions within 0.1 %."""
    from skald.char.spice import read_raw_ascii, run_ngspice, run_pool
    ch = Characterizer(FIXTURE, "skald_c2_1", C_ELEMENT, SLEWS, LOADS_FF, out_dir=build["dir"], workers=1)
    corner = CORNERS["typ"]
    d = _data(build, "typ")
    arc_a = next(a for a in d["arcs"] if a["related_pin"] == "A")
    cases = [(arc, si) for arc in ch.arcs if arc.pin == "A" for si in range(len(SLEWS))]
    runs = run_pool([lambda arc=arc, si=si: run_ngspice(tmp_path / f"one_{arc.out_dir}_{si}",
                                                      ch.arc_deck(corner, arc, SLEWS[si])[0])["meas"]
                     for arc, si in cases], WORKERS)
    for (arc, si), m in zip(cases, runs):
        for k in range(len(LOADS_FF)):
            dd = arc_a[f"cell_{arc.out_dir}"][si][k]
            ss = arc_a[f"{arc.out_dir}_transition"][si][k]
            assert abs(dd - m[f"d{k}"] * 1e9) <= 1e-3 * dd, (arc, si, k, dd, m[f"d{k}"])
            assert abs(ss - m[f"s{k}"] * 1e9) <= 1e-3 * ss, (arc, si, k, ss, m[f"s{k}"])
    # the start state holds every net of the instances and their outputs, nothing else
    state = ch.start_state(read_raw_ascii(ch._arc_dir(corner, arc) / "setup" / "state.raw"))
    assert {"q0", "q1"} <= set(state) and all(n in ("q0", "q1") or n.startswith(("xc0.", "xc1."))
                                               for n in state), sorted(state)


def test_tables_only_has_no_pins_nor_leakage(tmp_path):
    """A tables-only run (the post-layout report's middle point) measures the arcs and
    neither the walk's capacitances nor leakage: its JSON says so by leaving them out."""
    ch = Characterizer(FIXTURE, "skald_c2_1", C_ELEMENT, [0.08], [8], out_dir=tmp_path, workers=WORKERS)
    d = json.loads(ch.run([CORNERS["typ"]], tables_only=True)["typ"].read_text())
    assert {(a["related_pin"], a["pin"]) for a in d["arcs"]} == {("A", "Q"), ("B", "Q")}
    assert all(0 < a["cell_rise"][0][0] < 1 for a in d["arcs"])
    assert d["pins"] == {} and d["leakage"] == [] and d["cell_leakage_power"] is None
    assert not (tmp_path / "skald_c2_1" / "runs" / "typ" / "walk").exists()


def test_setup_run_without_outputs_fails(tmp_path):
    """A setup run whose raw file holds no output node of the instances: an error,
    not an empty start state."""
    ch = Characterizer(FIXTURE, "skald_c2_1", C_ELEMENT, [0.08], [8], out_dir=tmp_path, workers=1)
    raw = {"names": ["time", "v(in_a)", "v(vdd)"], "points": [[0.0, 0.0, 1.2], [1e-9, 0.0, 1.2]]}
    with pytest.raises(RuntimeError, match="no output node"):
        ch.start_state(raw)


# ------------------------------------------------------------------ Liberty

def test_liberty_compare_equal_and_halved_delay(build, tmp_path):
    lib = build["libs"]["typ"]
    assert liberty.compare_files(lib, lib) == []
    text = lib.read_text()
    # halve the middle entry of the first cell_rise table (A->Q)
    m = re.search(r'cell_rise \(\w+\) \{.*?values \( \\\n\s*"[^"]*",? \\\n\s*"([^"]*)"', text, re.S)
    row = m.group(1).split(", ")
    row[1] = f"{float(row[1]) / 2:.7g}"
    bad = text[:m.start(1)] + ", ".join(row) + text[m.end(1):]
    badlib = tmp_path / "halved.lib"
    badlib.write_text(bad)
    diffs = liberty.compare_files(badlib, lib)
    assert len(diffs) == 1, diffs
    assert "cell(skald_c2_1)/pin(Q)/timing[related_pin=A" in diffs[0]
    assert "cell_rise(skald_delay_2x2)/values[1][1]" in diffs[0]
    r = subprocess.run([sys.executable, "-m", "skald.liberty", "compare", str(badlib), str(lib)],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 1 and "values[1][1]" in r.stdout
    r = subprocess.run([sys.executable, str(ROOT / "skald" / "liberty.py"), "compare",
                        str(lib), str(lib)], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr


def test_liberty_compare_tolerances(build, tmp_path):
    lib = build["libs"]["typ"]
    text = lib.read_text()
    # 0.4 ps shift of a delay passes (absolute 0.5 ps), 2 % on a capacitance fails
    m = re.search(r'cell_fall \(\w+\) \{.*?values \( \\\n\s*"([^",]*)', text, re.S)
    ok = text[:m.start(1)] + f"{float(m.group(1)) + 0.0004:.7g}" + text[m.end(1):]
    (tmp_path / "ok.lib").write_text(ok)
    assert liberty.compare_files(tmp_path / "ok.lib", lib) == []
    m = re.search(r"pin \(A\) \{.*?\n\s*capacitance : ([\d.e-]+);", text, re.S)
    bad = text[:m.start(1)] + f"{float(m.group(1)) * 1.02:.7g}" + text[m.end(1):]
    (tmp_path / "cap.lib").write_text(bad)
    diffs = liberty.compare_files(tmp_path / "cap.lib", lib)
    assert len(diffs) == 1 and "pin(A)/capacitance" in diffs[0], diffs
    # structure: a missing table is reported
    gone = re.sub(r"\n\s*fall_transition \(\w+\) \{.*?\n\s*\}", "", text, count=1, flags=re.S)
    (tmp_path / "gone.lib").write_text(gone)
    diffs = liberty.compare_files(tmp_path / "gone.lib", lib)
    assert diffs and "structure differs" in diffs[0]


def test_liberty_has_statetable_fill_and_power(build):
    lib = liberty.read_liberty(build["libs"]["slow"])
    assert lib.args == ["skald_slow_1p08V_125C"]
    cells = {c.args[0]: c for c in lib.groups("cell")}
    c2 = cells["skald_c2_1"]
    assert float(c2.attr("area")) == pytest.approx(19.3536)
    assert c2.groups("statetable")[0].args == ['A B', 'IQ']
    assert [p.args[0] for p in c2.groups("pg_pin")] == ["VDD", "VSS"]
    fill = cells["skald_fill_1"]
    assert fill.attr("is_filler_cell") == "true" and fill.attr("dont_use") == "true"
    assert not fill.groups("pin")
    assert float(lib.groups("operating_conditions")[0].attr("temperature")) == 125


STA_NETLIST = """module top (a, b, c, q, r);
  input a, b, c;
  output q, r;
  wire n1;
  skald_c2_1 u1 (.A(a), .B(b), .Q(n1));
  skald_c2_1 u2 (.A(n1), .B(c), .Q(q));
  skald_c2_1 u3 (.A(a), .B(c), .Q(r));
  skald_fill_1 f1 ();
endmodule
"""


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_sta_reads_liberty_and_times_a_path(build, tmp_path, corner):
    lib = build["libs"][corner]
    (tmp_path / "top.v").write_text(STA_NETLIST)
    (tmp_path / "run.tcl").write_text(f"""read_liberty {lib}
read_verilog top.v
link_design top
create_clock -name vclk -period 2
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.08 [all_inputs]
set_load 0.008 [all_outputs]
report_checks -path_delay max -digits 5
report_checks -rise_from [get_ports a] -to [get_ports r] -digits 5
""")
    r = subprocess.run(["sta", "-no_init", "-exit", "run.tcl"], cwd=tmp_path,
                       capture_output=True, text=True)
    log = r.stdout + r.stderr
    assert r.returncode == 0, log
    assert not re.search(r"warning|error", log, re.I), log
    assert "u1/Q (skald_c2_1)" in log and "u2/Q (skald_c2_1)" in log, log
    assert "slack (MET)" in log
    # a -> u3 -> r, input slew 0.08 ns and load 0.008 pF: exactly the middle
    # table entry of the A->Q cell_rise
    d = _data(build, corner)
    mid = d["arcs"][0]["cell_rise"][1][1]
    m = re.search(r"([\d.]+)\s+([\d.]+) \^ r \(out\)", log)
    assert m, log
    assert float(m.group(2)) == pytest.approx(mid, abs=2e-5)


# -------------------------------------------------------------- Verilog model

@pytest.fixture(scope="session")
def models(build):
    out = {}
    for c, lib in build["libs"].items():
        v = build["dir"] / f"skald_{c}.v"
        v.write_text(library_models(lib))
        out[c] = v
    return out


def test_icarus_sequence_equals_the_c_element_rule(models, tmp_path):
    seq = icarus_sequence(models["typ"], "skald_c2_1", STIMULUS, tmp_path / "iv")
    assert seq == EXPECTED_Q


def test_model_delays_from_liberty(models, build, tmp_path):
    d = _data(build, "typ")
    rise, fall = d["arcs"][0]["cell_rise"][1][1], d["arcs"][0]["cell_fall"][1][1]
    text = models["typ"].read_text()
    assert "`timescale 1ns/1ps" in text
    assert f"(A => Q) = ({rise:.3f}, {fall:.3f});" in text
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ns/1ps
module tb; reg A, B; wire Q; skald_c2_1 d (.A(A), .B(B), .Q(Q));
initial begin A = 0; B = 0; #5 B = 1; #5 A = 1; #5 B = 0; #5 A = 0; #5 $finish; end
always @(Q) $display("%0.3f %b", $realtime, Q);
endmodule
""")
    subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "tb.vvp"), str(tb),
                    str(models["typ"])], check=True)
    r = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True)
    lines = [l.split() for l in r.stdout.splitlines() if re.match(r"^[\d.]+ [01x]$", l)]
    got = [(float(t), q) for t, q in lines]
    want = [(round(fall, 3), "0"), (10 + round(rise, 3), "1"), (20 + round(fall, 3), "0")]
    assert [q for _, q in got] == [q for _, q in want]
    assert [t for t, _ in got] == pytest.approx([t for t, _ in want], abs=1e-6)


def test_models_compile_with_power_pins(models, tmp_path):
    r = subprocess.run(["iverilog", "-gspecify", "-DUSE_POWER_PINS", "-o",
                        str(tmp_path / "m.vvp"), str(models["slow"])],
                       capture_output=True, text=True)
    assert r.returncode == 0 and not r.stderr, r.stderr


# ----------------------------------------------------- ngspice vs the model

@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_ngspice_matches_model(models, tmp_path, corner):
    exp = icarus_sequence(models[corner], "skald_c2_1", STIMULUS, tmp_path / "iv")
    got = spice_sequence(FIXTURE, "skald_c2_1", STIMULUS, corner, tmp_path / "sp")
    ok, msg = compare_sequences(exp, got)
    assert ok, msg


def test_port_order_taken_from_subckt_line(models, tmp_path):
    """Same cell with ports in another order (as Magic writes them) still matches."""
    text = FIXTURE.read_text().replace(".subckt skald_c2_1 A B Q VDD VSS",
                                       ".subckt skald_c2_1 VSS Q B VDD A")
    net = tmp_path / "permuted.spice"
    net.write_text(text)
    assert subckt_ports(net, "skald_c2_1") == ["VSS", "Q", "B", "VDD", "A"]
    exp = icarus_sequence(models["typ"], "skald_c2_1", STIMULUS, tmp_path / "iv")
    got = spice_sequence(net, "skald_c2_1", STIMULUS, "typ", tmp_path / "sp")
    assert compare_sequences(exp, got)[0]


def test_compare_sequences_reports_first_mismatch():
    bad = list(EXPECTED_Q)
    bad[6] = (13.6, "x")
    ok, msg = compare_sequences(EXPECTED_Q, bad)
    assert not ok and "step 6" in msg and "13.6" in msg
