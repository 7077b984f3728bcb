"""A dual-rail pipeline stage written for these tests (tests/cases/stage/syn_wchb.spice:
syn_wchbt0, a WCHB that resets holding a token of value 0, its definition in
tests/cases/stage/defs/; not a Skald cell) characterized at typ on a 1 x 2 table through
the CLI (--definition), its Liberty read by OpenSTA, its Verilog model run in Icarus and
set against ngspice (the post-layout stimulus check) on the stage's walk, which takes
every move of a handshake written out here; the schematic swap and the re-simulated
arcs; python3 -m skald.postlayout on it; the library's three members' Liberty cells and
models without simulation.  Expectations are worked out from the WCHB rule:

    R<k> := C(L<k>, RE) while RN is high; while RN is low R0 is high (it needs RE
    high, else it is undefined) and R1 low; LE = !(R0 + R1).

The input edges are the made-up driver recording of tests/conftest.py.  What these
tests once proved on skald_wchbt0_1's schematic now runs on the library's stages in CI:
rail 1's arcs within 5 % of rail 0's on the schematic (step postlayout), the
characterization (step char), the Liberty (step libcheck).

Needs the kit, ngspice, OpenSTA and Icarus.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from skald import cells as D
from skald import liberty
from skald.char.cells import cover_edges, timing_sense
from skald.char.characterize import Characterizer
from skald.char.corners import CORNERS
from skald.char import driver as DR
from skald.char.driver import reference_driver
from skald.char.spice import run_pool
from skald.dual import cell_logic
from skald.sta import log_problems
from skald.stage import Stage
from skald.verilog_model import icarus_sequence, library_models

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stage"
CELL = "syn_wchbt0"
NETLIST = CASES / "syn_wchb.spice"
MEMBERS = ("skald_wchb_1", "skald_wchbt0_1", "skald_wchbt1_1")
MEMBER = "skald_wchbt0_1"       # the library's token-0 stage (its definition; no simulation)
SLEWS, LOADS_FF = [0.08], [2, 8]        # the middle slew; the middle load the second
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
AREA = 30.24            # any area: the LEF gives the real one when the layout lands
INPUTS, OUTPUTS = ("L0", "L1", "RE", "RN"), ("R0", "R1", "LE")

# worked out from the WCHB rule, skald_wchbt0_1: (related pin, output) -> timing sense and,
# per output edge, the other inputs while the input makes it (the first state from reset
# that has it)
ARCS = {
    ("L0", "R0"): ("positive_unate", {"rise": {"L1": 0, "RE": 1, "RN": 1}, "fall": {"L1": 0, "RE": 0, "RN": 1}}),
    ("RE", "R0"): ("positive_unate", {"rise": {"L0": 1, "L1": 0, "RN": 1}, "fall": {"L0": 0, "L1": 0, "RN": 1}}),
    ("RN", "R0"): ("negative_unate", {"rise": {"L0": 0, "L1": 0, "RE": 1}}),
    ("L1", "R1"): ("positive_unate", {"rise": {"L0": 0, "RE": 1, "RN": 1}, "fall": {"L0": 0, "RE": 0, "RN": 1}}),
    ("RE", "R1"): ("positive_unate", {"rise": {"L0": 0, "L1": 1, "RN": 1}, "fall": {"L0": 0, "L1": 0, "RN": 1}}),
    ("L0", "LE"): ("negative_unate", {"rise": {"L1": 0, "RE": 0, "RN": 1}, "fall": {"L1": 0, "RE": 1, "RN": 1}}),
    ("L1", "LE"): ("negative_unate", {"rise": {"L0": 0, "RE": 0, "RN": 1}, "fall": {"L0": 0, "RE": 1, "RN": 1}}),
    ("RE", "LE"): ("negative_unate", {"rise": {"L0": 0, "L1": 0, "RN": 1}, "fall": {"L0": 1, "L1": 0, "RN": 1}}),
    ("RN", "LE"): ("positive_unate", {"fall": {"L0": 0, "L1": 0, "RE": 1}}),
}
# from the WCHB rule and its environment's moves: every (inputs L0 L1 RE RN, outputs
# R0 R1 LE) state the environment reaches
STATES = {("0010", "100"), ("0011", "100"), ("0001", "001"), ("1001", "001"), ("0101", "001"),
          ("0011", "001"), ("1011", "100"), ("0111", "010"), ("1001", "100"), ("0101", "010"),
          ("0011", "010")}
# a handshake written out here: reset, the token 0 taken, a 1 passed, a 0 passed, reset again
HANDSHAKE = ["0010", "0011", "0001", "0101", "0111", "0011", "0001", "0011", "1011", "1001",
             "0001", "0011", "0010", "0011"]


def wchb_outputs(vec: str, outs: str) -> str:
    """The WCHB rule (module doc) for skald_wchbt0_1: outputs R0 R1 LE after inputs
    L0 L1 RE RN with outputs ``outs`` before."""
    l0, l1, re_, rn = (int(c) for c in vec)
    r = [int(outs[0]), int(outs[1])]
    if not rn:
        assert re_, "R0 is undefined while reset with RE low"
        r = [1, 0]
    else:
        for k, lk in enumerate((l0, l1)):
            if lk and re_:
                r[k] = 1
            elif not lk and not re_:
                r[k] = 0
    return f"{r[0]}{r[1]}{int(not (r[0] or r[1]))}"


def wchb_expected(vectors) -> list[str]:
    outs, res = "100", []
    for v in vectors:
        outs = wchb_outputs(v, outs)
        res.append(outs)
    return res


def definition(cell: str) -> Path:
    here = [p for p in (ROOT / "cells" / f"{cell}.toml", ROOT / "cells" / "pending" / f"{cell}.toml",
                        CASES / "defs" / f"{cell}.toml") if p.is_file()]
    assert len(here) == 1, here
    return here[0]


def stage(cell: str = CELL) -> Stage:
    lg = cell_logic(D.load(definition(cell)))
    assert isinstance(lg, Stage)
    return lg


def _stimulus(path: Path, vectors, note: str, step_ns: float = 2.0) -> Path:
    """A stimulus file of ``vectors`` (strings '0010' or tuples over L0 L1 RE RN)."""
    lines = [f"# {note} (tests/test_stage_char.py)", "time_ns " + " ".join(INPUTS)]
    lines += [f"{k * step_ns:g} " + " ".join(str(b) for b in v) for k, v in enumerate(vectors)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def wchb(tmp_path_factory, made_up_driver):
    """The test stage characterized through the CLI (the name kept from when it was
    skald_wchbt0_1)."""
    from skald.char.__main__ import main as char_main
    assert Path(PDK_ROOT, "ihp-sg13g2").is_dir(), f"nokit: no ihp-sg13g2 under PDK_ROOT={PDK_ROOT}"
    out = tmp_path_factory.mktemp("wchb")
    net = NETLIST
    t0 = time.monotonic()
    rc = char_main(["--netlist", str(net), "--cell", CELL, "--definition", str(definition(CELL)),
                    "--driver", "reference", "--corners", "typ", "--slews", ",".join(map(str, SLEWS)),
                    "--loads", ",".join(map(str, LOADS_FF)), "--out", str(out / "char"), "--workers", "2"])
    assert rc == 0
    print(f"\ncharacterization of {CELL}, typ, 1x2: {time.monotonic() - t0:.1f} s")
    d = json.loads((out / "char" / CELL / "typ.json").read_text())
    lib = out / "wchbt0_typ.lib"
    lib.write_text(liberty.write_liberty([d], {CELL: AREA}, {"skald_fill_1": 2.4192}))
    model = out / "wchbt0_typ.v"
    model.write_text(library_models(lib))
    return {"dir": out, "netlist": net, "data": d, "lib": lib, "model": model}


# ------------------------------------------------------------ characterization

def test_arcs_and_tables(wchb):
    d = wchb["data"]
    assert d["index_1"] == SLEWS and d["index_2"] == [c / 1000 for c in LOADS_FF]
    got = {(a["related_pin"], a["pin"]): a for a in d["arcs"]}
    assert list(got) == list(ARCS)         # outputs in pin order, inputs in pin order
    assert sum(len(edges) for _, edges in ARCS.values()) == 16
    for key, a in got.items():
        sense, edges = ARCS[key]
        assert a["timing_sense"] == sense, key
        assert set(a["conditions"]) == set(edges), key
        for edge, others in edges.items():
            assert a["conditions"][edge]["others"] == others, (key, edge)
            for tab in (f"cell_{edge}", f"{edge}_transition"):
                for row in a[tab]:
                    assert all(0 < x < 2.0 for x in row) and row == sorted(row), (key, tab, row)
        for edge in {"rise", "fall"} - set(edges):
            assert f"cell_{edge}" not in a and f"{edge}_transition" not in a, key


def test_pins_and_leakage(wchb):
    d = wchb["data"]
    for pin in INPUTS:
        p = d["pins"][pin]
        assert p["direction"] == "input" and 0.001 < p["capacitance"] < 0.02, (pin, p["capacitance"])
        assert p["rise_capacitance_range"][0] <= p["rise_capacitance"] <= p["rise_capacitance_range"][1]
        assert p["fall_capacitance_range"][0] <= p["fall_capacitance"] <= p["fall_capacitance_range"][1]
    for o in OUTPUTS:
        assert d["pins"][o] == {"direction": "output", "max_capacitance": LOADS_FF[-1] / 1000}
    whens = {lk["when"] for lk in d["leakage"]}
    names = INPUTS + OUTPUTS
    want = {"&".join(n if b == "1" else "!" + n for n, b in zip(names, v + o)) for v, o in STATES}
    assert whens == want and len(want) == 11
    vals = [lk["value"] for lk in d["leakage"]]
    assert all(0 < v < 1e5 for v in vals)
    assert d["cell_leakage_power"] == pytest.approx(sum(vals) / len(vals), rel=1e-4)
    lg = d["logic"]
    assert lg["outputs"] == list(OUTPUTS) and lg["states"] == ["IR0", "IR1"]
    assert lg["output_nodes"] == {"R0": "IR0", "R1": "IR1"} and lg["state_functions"] == {"LE": "!(IR0+IR1)"}


def test_characterizer_checks_the_arc_start_and_the_walk(wchb, tmp_path):
    """L0 and L1 swapped inside the netlist: the arc L0 -> R0 fall sets up with L0
    rising (R1 rises instead of R0) and stops before measuring, naming the state;
    the walk stops at its first step whose outputs differ from the stage's."""
    from skald.damage import swap_ports
    bad = swap_ports(wchb["netlist"], CELL, "L0", "L1", tmp_path / "swap" / f"{CELL}.spice")
    ch = Characterizer(bad, CELL, stage(), [0.08], [2], out_dir=tmp_path / "c", workers=1)
    arc = next(a for a in ch.arcs if (a.pin, a.out, a.out_dir) == ("L0", "R0", "fall"))
    arc_err, walk_err = run_pool([_raised(lambda: ch._run_arc(CORNERS["typ"], arc, 0)),
                                  _raised(lambda: ch._run_walk(CORNERS["typ"]))], 2)
    assert re.search("did not start in the logic's state: R0 at .* not 1", arc_err or ""), arc_err
    assert re.search(r"walk step \d+ .*output R[01]", walk_err or ""), walk_err


def _raised(f):
    """A job for run_pool: the RuntimeError f raises (its text), None if it returns."""
    def job():
        try:
            f()
        except RuntimeError as e:
            return str(e)
        return None
    return job


def test_cli_refuses_garbled_or_missing_inputs(wchb, tmp_path, capsys):
    from skald.char.__main__ import main as char_main
    base = ["--cell", CELL, "--corners", "typ", "--slews", "0.08", "--loads", "8", "--out", str(tmp_path)]
    # a garbled [stage] (reset_to 2), a definition that is not there
    for defn in (CASES / "garbled" / "skald_wchbt0_1.toml", tmp_path / "none.toml"):
        assert char_main(["--netlist", str(wchb["netlist"]), "--definition", str(defn)] + base) == 2
    assert "reset_to" in capsys.readouterr().err
    # a netlist that is not there, a netlist whose subckt lacks LE
    nole = tmp_path / "nole.spice"
    head = f".subckt {CELL} L0 L1 RE RN R0 R1 LE VDD VSS"
    assert head in wchb["netlist"].read_text()
    nole.write_text(wchb["netlist"].read_text().replace(head, head.replace(" LE VDD", " VDD")))
    for net in (tmp_path / "none.spice", nole):
        assert char_main(["--netlist", str(net), "--definition", str(definition(CELL))] + base) == 2
    assert "lacks the pins LE" in capsys.readouterr().err
    assert not list(tmp_path.glob("**/*.json"))


# ------------------------------------------------------------------- Liberty

def _x_rows(cell: str) -> list[str]:
    """From the WCHB rule: the statetable rows (inputs L0 L1 RE RN) in which a rail is X:
    the token rail's, while RN and RE are low."""
    return [] if cell == "skald_wchb_1" else [f"{'H' if a else 'L'} {'H' if b else 'L'} L L"
                                               for a in (0, 1) for b in (0, 1)]


def test_liberty_cell(wchb):
    lib = liberty.read_liberty(wchb["lib"])
    cell = next(c for c in lib.groups("cell") if c.args[0] == CELL)
    st = cell.groups("statetable")
    assert len(st) == 1 and st[0].args == ["L0 L1 RE RN", "IR0 IR1"]
    rows = [r.replace("\\", " ").strip() for r in st[0].attr("table").strip('"').split(",")]
    rows = [" ".join(r.split()) for r in rows]
    assert rows == stage().statetable()
    xs = [r.split(" : ")[0] for r in rows if "X" in r.split(" : ")[2]]
    assert xs == _x_rows(CELL) and all(r.endswith(": X L") for r in rows if "X" in r)
    pins = {p.args[0]: p for p in cell.groups("pin")}
    assert list(pins) == ["IR0", "IR1", *INPUTS, *OUTPUTS]
    for n in ("IR0", "IR1"):
        assert pins[n].attr("direction") == "internal" and pins[n].attr("internal_node") == n
    for o in ("R0", "R1"):
        assert pins[o].attr("internal_node") == f"I{o}" and pins[o].attr("state_function") is None
    assert pins["LE"].attr("state_function") == "!(IR0+IR1)" and pins["LE"].attr("internal_node") is None
    for o in OUTPUTS:
        ts = pins[o].groups("timing")
        assert [t.attr("related_pin").strip('"') for t in ts] == [p for p, x in ARCS if x == o]
        for t in ts:
            assert t.attr("timing_type") == "combinational"
            assert t.attr("timing_sense") == ARCS[(t.attr("related_pin").strip('"'), o)][0]
    whens = [g.attr("when") for g in cell.groups("leakage_power")]
    assert len(whens) == 11
    # the reader and the comparison take it: equal to itself, a changed X caught
    assert liberty.compare_files(wchb["lib"], wchb["lib"]) == []
    text = wchb["lib"].read_text()
    bad = wchb["dir"] / "x_changed.lib"
    bad.write_text(text.replace("L L L L : - - : X L", "L L L L : - - : L L", 1))
    assert bad.read_text() != text
    diffs = liberty.compare_files(bad, wchb["lib"])
    assert diffs and "statetable" in diffs[0], diffs


def test_liberty_refuses_an_output_without_node_or_function(wchb):
    d = json.loads(json.dumps(wchb["data"]))
    del d["logic"]["state_functions"]["LE"]
    with pytest.raises(ValueError, match="output LE follows no statetable node"):
        liberty.write_liberty([d], {CELL: AREA}, {})


def _sta(tmp_path: Path, lib: Path, verilog: str, reports: str) -> str:
    (tmp_path / "top.v").write_text(verilog)
    (tmp_path / "run.tcl").write_text(f"""read_liberty {lib}
read_verilog top.v
link_design top
create_clock -name vclk -period 2
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.08 [all_inputs]
set_load 0.008 [all_outputs]
{reports}
""")
    r = subprocess.run(["sta", "-no_init", "-exit", "run.tcl"], cwd=tmp_path, capture_output=True, text=True)
    log = r.stdout + r.stderr
    assert r.returncode == 0, log
    assert not log_problems(log) and not re.search(r"warning|error", log, re.I), log
    return log


def test_opensta_reads_the_stage(wchb, tmp_path):
    """Two stages in a row (the second's LE to a port: no loop); the reset arc RN ->
    LE and a left rail's arc to LE are timed with their table values at the table
    entry (input transition 0.08 ns, load 0.008 pF)."""
    log = _sta(tmp_path, wchb["lib"], f"""module top (l0, l1, re, rn, y0, y1, le1, le2);
  input l0, l1, re, rn;
  output y0, y1, le1, le2;
  wire r0, r1;
  {CELL} u1 (.L0(l0), .L1(l1), .RE(re), .RN(rn), .R0(r0), .R1(r1), .LE(le1));
  {CELL} u2 (.L0(r0), .L1(r1), .RE(re), .RN(rn), .R0(y0), .R1(y1), .LE(le2));
endmodule
""", "report_checks -fall_from [get_ports rn] -to [get_ports le1] -digits 5\n"
     "report_checks -rise_from [get_ports l1] -to [get_ports le1] -digits 5\n"
     "report_checks -from [get_ports l0] -to [get_ports y0] -digits 5\n")
    d = wchb["data"]

    def table(pin, out, t):
        return next(a for a in d["arcs"] if (a["related_pin"], a["pin"]) == (pin, out))[t][0][1]

    arrivals = re.findall(r"([\d.]+)\s+([\d.]+) ([v^]) (le1|y0) \(out\)", log)
    assert len(arrivals) == 3, log
    assert arrivals[0][2:] == ("v", "le1") and arrivals[1][2:] == ("v", "le1"), arrivals
    assert float(arrivals[0][1]) == pytest.approx(table("RN", "LE", "cell_fall"), abs=2e-5)
    assert float(arrivals[1][1]) == pytest.approx(table("L1", "LE", "cell_fall"), abs=2e-5)
    assert f"u1/R0 ({CELL})" in log and f"u2/R0 ({CELL})" in log, log


def _made_up(cell: str, corner: str = "typ") -> dict:
    """Characterization JSON of a stage member from its logic alone, every table
    entry a distinct made-up figure (no simulation)."""
    lg = stage(cell)
    arcs = []
    for k, (pin, out) in enumerate(dict.fromkeys((a.pin, a.out) for a in lg.arcs())):
        entry = {"related_pin": pin, "pin": out, "timing_sense": timing_sense(lg.arcs(), pin, out)}
        for a in lg.arcs():
            if (a.pin, a.out) == (pin, out):
                v = 0.1 + k / 100 + (0.005 if a.out_dir == "fall" else 0)
                entry[f"cell_{a.out_dir}"] = [[v, v + 0.01], [v + 0.02, v + 0.03]]
                entry[f"{a.out_dir}_transition"] = [[v / 2, v / 2 + 0.01], [v / 2 + 0.02, v / 2 + 0.03]]
        arcs.append(entry)
    cap = {"capacitance": 0.004, "rise_capacitance": 0.004, "fall_capacitance": 0.004,
           "rise_capacitance_range": [0.003, 0.005], "fall_capacitance_range": [0.003, 0.005],
           "max_transition": 0.32}
    pins = {p: {"direction": "input", **cap} for p in lg.inputs}
    pins.update({o: {"direction": "output", "max_capacitance": 0.032} for o in lg.outputs})
    outs = lg.outputs_along(lg.walk())
    states = sorted({(v, o) for v, o in zip(lg.walk(), outs)})
    leak = [{"when": "&".join((n if b else "!" + n) for n, b in zip(lg.inputs + lg.outputs, v + o)),
             "value": 500.0 + k} for k, (v, o) in enumerate(states)]
    return {"cell": cell, "corner": CORNERS[corner].as_dict(),
            "thresholds": {"input_threshold_pct": 50, "output_threshold_pct": 50,
                           "slew_lower_threshold_pct": 20, "slew_upper_threshold_pct": 80,
                           "slew_derate_from_library": 1.0},
            "logic": lg.describe(), "index_1": [0.02, 0.32], "index_2": [0.002, 0.032],
            "arcs": arcs, "pins": pins, "leakage": leak,
            "cell_leakage_power": sum(x["value"] for x in leak) / len(leak)}


def test_every_member_in_liberty_opensta_and_icarus(tmp_path):
    """The three members (made-up figures): each statetable is the stage's, X only where
    the token rail is reset with RE low; OpenSTA reads the library without a warning
    through a pipeline of the three; each model, run in Icarus on its walk, gives the
    stage's outputs."""
    datas = [_made_up(c) for c in MEMBERS]
    lib = tmp_path / "members.lib"
    lib.write_text(liberty.write_liberty(datas, {c: AREA for c in MEMBERS}, {"skald_fill_1": 2.4192}))
    parsed = liberty.read_liberty(lib)
    for c in MEMBERS:
        cell = next(g for g in parsed.groups("cell") if g.args[0] == c)
        rows = [" ".join(r.replace("\\", " ").split()) for r in
                cell.groups("statetable")[0].attr("table").strip('"').split(",")]
        assert rows == stage(c).statetable()
        xs = [r.split(" : ")[0] for r in rows if "X" in r.split(" : ")[2]]
        assert xs == _x_rows(c), c
        xcol = {"skald_wchbt0_1": 0, "skald_wchbt1_1": 1}.get(c)
        for r in rows:
            nxt = r.split(" : ")[2].split()
            assert [k for k, x in enumerate(nxt) if x == "X"] == ([xcol] if r.split(" : ")[0] in xs else [])
    _sta(tmp_path, lib, """module top (l0, l1, re, rn, y0, y1, le1, le2, le3);
  input l0, l1, re, rn;
  output y0, y1, le1, le2, le3;
  wire a0, a1, b0, b1;
  skald_wchb_1 u1 (.L0(l0), .L1(l1), .RE(re), .RN(rn), .R0(a0), .R1(a1), .LE(le1));
  skald_wchbt0_1 u2 (.L0(a0), .L1(a1), .RE(re), .RN(rn), .R0(b0), .R1(b1), .LE(le2));
  skald_wchbt1_1 u3 (.L0(b0), .L1(b1), .RE(re), .RN(rn), .R0(y0), .R1(y1), .LE(le3));
endmodule
""", "report_checks -path_delay max -digits 5\nreport_check_types -max_slew -max_capacitance -violators\n")
    for c in MEMBERS:
        lg = stage(c)
        w = lg.walk()
        stim = _stimulus(tmp_path / f"{c}.txt", w, f"{c}: its walk")
        seq = icarus_sequence(lib, c, stim, tmp_path / f"iv_{c}", output=list(OUTPUTS))
        assert [q for _, q in seq] == ["".join(map(str, o)) for o in lg.outputs_along(w)], c


# ------------------------------------------------------------- Verilog model

def test_verilog_model(wchb, tmp_path):
    text = wchb["model"].read_text()
    for a in wchb["data"]["arcs"]:
        if "cell_rise" in a and "cell_fall" in a:
            r, f = a["cell_rise"][0][1], a["cell_fall"][0][1]
            assert f"({a['related_pin']} => {a['pin']}) = ({r:.3f}, {f:.3f});" in text
        else:                   # one edge (the reset's arcs): that delay for both
            d = (a.get("cell_rise") or a["cell_fall"])[0][1]
            assert f"({a['related_pin']} => {a['pin']}) = ({d:.3f}, {d:.3f});" in text
    assert "buf (R0, IR0);" in text and "buf (R1, IR1);" in text and "buf (LE, ~(IR0|IR1));" in text
    assert "6'b0000??: begin IR0 = 1'bx; IR1 = 1'b0; end" in text
    stim = _stimulus(tmp_path / "handshake.txt", HANDSHAKE, "a handshake written out in the test")
    seq = icarus_sequence(wchb["model"], CELL, stim, tmp_path / "iv", output=list(OUTPUTS))
    assert [q for _, q in seq] == wchb_expected(HANDSHAKE)
    # the stage's walk (the post-layout stimulus): the model gives the stage's outputs
    w = stage().walk()
    stim = _stimulus(tmp_path / "walk.txt", w, "the stage's walk")
    seq = icarus_sequence(wchb["model"], CELL, stim, tmp_path / "iv_walk", output=list(OUTPUTS))
    assert [q for _, q in seq] == ["".join(map(str, o)) for o in stage().outputs_along(w)]
    assert [q for _, q in seq] == wchb_expected(["".join(map(str, v)) for v in w])


def test_verilog_model_x_and_a_changed_row(wchb, tmp_path):
    """Reset with RE low leaves R0 at x in the model; a changed row is caught by the
    handshake; a next state the model does not know is refused."""
    stim = _stimulus(tmp_path / "xre.txt", ["0010", "0000", "0010", "0011"], "reset with RE low")
    seq = icarus_sequence(wchb["model"], CELL, stim, tmp_path / "ivx", output=list(OUTPUTS))
    assert [q for _, q in seq] == ["100", "x0x", "100", "100"]
    text = wchb["lib"].read_text()
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace("L H H H : - - : N H", "L H H H : - - : N L", 1))
    assert bad.read_text() != text
    stim = _stimulus(tmp_path / "handshake.txt", HANDSHAKE, "a handshake written out in the test")
    seq = icarus_sequence(bad, CELL, stim, tmp_path / "iv", output=list(OUTPUTS))
    assert [q for _, q in seq] != wchb_expected(HANDSHAKE)
    bad.write_text(text.replace("L L L L : - - : X L", "L L L L : - - : Q L", 1))
    with pytest.raises(ValueError, match="next state 'Q'"):
        library_models(bad, [CELL])
    # a name an output reads that is no input or node (Icarus would make it a net)
    for old, new, what in (('"!(IR0+IR1)"', '"!(IR0+IRX)"', "LE's state_function names IRX"),
                           ('internal_node : "IR1";\n      max', 'internal_node : "IRY";\n      max',
                            "R1's internal_node names IRY")):
        assert text.count(old) == 1, old
        bad.write_text(text.replace(old, new))
        with pytest.raises(ValueError, match=what):
            library_models(bad, [CELL])
    inv = (ROOT / "lib" / f"{CORNERS['typ'].lib_name}.lib").read_text()
    assert 'function : "!A";' in inv
    bad.write_text(inv.replace('function : "!A";', 'function : "!B";', 1))
    with pytest.raises(ValueError, match="Y's function names B, no input"):
        library_models(bad)


# --------------------------------------------------------------- post-layout

def test_postlayout_stimulus_check_and_swap(wchb, tmp_path):
    """skald.postlayout's stimulus check (the walk from reset, every output, ngspice
    against the model) passes on the netlist and catches L0 and L1 swapped inside it
    (skald.damage.swap_ports, as CI's schematic swap does).  The walk takes every move
    of the handshake written out here from the state the handshake reaches, so ngspice
    follows the model, and the model the WCHB rule (test_verilog_model), on each."""
    from skald.char.stimulus import read_stimulus
    from skald.damage import swap_changes_logic, swap_ports
    from skald.postlayout import stimulus_checks
    logic = stage()
    assert swap_changes_logic(logic, "L0", "L1") and not swap_changes_logic(logic, "L0", "L0")
    bad_net = swap_ports(wchb["netlist"], CELL, "L0", "L1", tmp_path / "swap" / f"{CELL}.spice")
    ok, bad = (r["typ"] for r in run_pool(
        [lambda net=net, d=d: stimulus_checks(net, CELL, logic, {"typ": wchb["lib"]}, tmp_path / d, 1)
         for net, d in ((wchb["netlist"], "ok"), (bad_net, "bad"))], 2))
    assert ok["ok"] and ok["steps"] == len(logic.walk()), ok["msg"]
    assert "environment's walk from reset" in (tmp_path / "ok" / "stimulus.txt").read_text()
    _, steps = read_stimulus(tmp_path / "ok" / "stimulus.txt")
    walk = ["".join(map(str, v)) for _, v in steps]
    assert _moves(walk) >= _moves(HANDSHAKE), _moves(HANDSHAKE) - _moves(walk)
    assert not bad["ok"], bad["msg"]


def _moves(vectors) -> set:
    """(inputs, outputs) -> next inputs of each step of a sequence from reset, the
    outputs by the WCHB rule."""
    outs, res = "100", set()
    for a, b in zip(vectors, vectors[1:]):
        outs = wchb_outputs(a, outs)
        res.add((a, outs, b))
    return res


def test_resim_arcs(wchb, tmp_path):
    """One arc re-simulated from scratch (skald.postlayout.resim_check) against the
    Liberty from the same netlist: the first (L0 -> R0 rise) and the reset's one-edge
    arc RN -> R0 (R0 rises as RN falls), within 5 % or 2 ps; halved: caught."""
    from skald.postlayout import resim_arc, resim_check
    logic = stage()
    assert resim_arc(logic) == ("L0", "cell_rise")
    # every re-simulation in one folder beside the characterization's, as CI keeps them
    # (each in a run folder of its own; the driver's edges recorded once)
    rs = wchb["dir"] / "char"
    # the first cell_rise value of the cell (L0 -> R0, index (0, 0)) halved, as CI's damage
    from skald.damage import liberty_delay_halved, swap_ports
    bad = liberty_delay_halved(wchb["lib"], CELL, tmp_path / "halved.lib")
    assert liberty.compare_files(bad, wchb["lib"])
    # L0 and L1 swapped inside the netlist: L0 -> R0 fall sets up with L0 rising, which
    # raises R1: the re-simulation stops before comparing
    net = swap_ports(wchb["netlist"], CELL, "L0", "L1", tmp_path / "swap" / f"{CELL}.spice")
    first, reset, halved, swapped = run_pool([
        lambda: resim_check(wchb["netlist"], wchb["lib"], rs, CELL, logic, index=(0, 1)),
        lambda: resim_check(wchb["netlist"], wchb["lib"], rs, CELL, logic, pin="RN",
                            table="cell_rise", output="R0", index=(0, 0)),
        lambda: resim_check(wchb["netlist"], bad, rs, CELL, logic, index=(0, 0)),
        _raised(lambda: resim_check(net, wchb["lib"], rs, CELL, logic, pin="L0", table="cell_fall",
                                    output="R0", index=(0, 0)))], 2)
    assert first["arc"] == "L0->R0" and first["ok"], first
    assert reset["arc"] == "RN->R0" and reset["ok"], reset
    assert halved["arc"] == "L0->R0" and not halved["ok"] and not halved["figures"][0]["ok"], halved
    assert "did not start in the logic's state" in (swapped or ""), swapped


def test_stage_walk_checked_apart_from_how_it_is_made():
    """missing_stage_moves (the environment restated in skald.postlayout) passes each
    member's walk and catches a walk that misses a move, takes a step the environment
    does not make, changes two inputs at once or starts elsewhere than reset; and a walk
    made from moves that lack one (RN falling) is caught."""
    from skald.postlayout import missing_stage_moves, missing_transitions
    for c in MEMBERS:
        lg = stage(c)
        w = lg.walk()
        assert missing_transitions(lg, w) == [] and missing_stage_moves(lg, w) == [], c
        assert missing_stage_moves(lg, w[:-6]), c                       # the end missing
        assert "reset state" in missing_stage_moves(lg, w[1:])[0]
        assert "reset state" in missing_stage_moves(lg, [])[0]
    lg = stage()
    w = [tuple(int(b) for b in v) for v in HANDSHAKE]
    probs = missing_stage_moves(lg, w)
    assert probs and all("never" in p for p in probs)                   # moves only, not all
    # L0 rising while LE is low (the token not yet taken): no move of the environment
    bad = missing_stage_moves(lg, [(0, 0, 1, 0), (0, 0, 1, 1), (1, 0, 1, 1)])
    assert bad == ["step 2: (0, 0, 1, 1) -> (1, 0, 1, 1) from inputs L0/L1/RE/RN=0011 with R0/R1=10 "
                   "is no move of the environment"]
    # two inputs at once
    assert "no move" in missing_stage_moves(lg, [(0, 0, 1, 0), (0, 0, 0, 1)])[0]

    class NoResetFall(Stage):
        def protocol_steps(self, vec, outs):
            ri = self.inputs.index(self.spec.reset)
            return [i for i in super().protocol_steps(vec, outs) if not (i == ri and vec[ri])]

    d = D.load(definition(CELL))
    broken = NoResetFall(d.pins, d.stage, d.name)
    walk = [st[0] for st in cover_edges(broken.start(), lambda st: broken.protocol_steps(*st), broken._go)]
    probs = missing_stage_moves(lg, walk)
    assert probs and any(p.startswith("RN never falls") for p in probs), probs


def test_arc_start_levels_without_simulation(tmp_path):
    """What each arc run must find at the start of its measured edge (expected_before,
    arc_start_problems): for the stage every output after the setup from reset, for
    a one-output cell its output before the edge; a missing or wrong level is named."""
    from skald.char.cells import C_ELEMENT
    ch = Characterizer(NETLIST, CELL, stage(), [0.08], [2, 8], out_dir=tmp_path / "c")
    vdd = 1.2
    # the arcs looped over are the 16 worked out from the WCHB rule (ARCS), none missing
    want = sorted((p, o, e) for (p, o), (_, edges) in ARCS.items() for e in edges)
    assert len(want) == 16 and sorted((a.pin, a.out, a.out_dir) for a in ch.arcs) == want
    for a in ch.arcs:
        want = ch.expected_before(a)
        outs = "100"
        for v in a.setup:
            outs = wchb_outputs("".join(map(str, v)), outs)
        assert want == tuple(int(c) for c in outs), (a.pin, a.out, a.out_dir)
        assert want[OUTPUTS.index(a.out)] == (a.out_dir == "fall")
        meas = {f"b{k}_{j}": b * vdd for k in range(2) for j, b in enumerate(want)}
        assert ch.arc_start_problems(meas, a, vdd) == []
        j = OUTPUTS.index(a.out)
        wrong = dict(meas, **{f"b1_{j}": (1 - want[j]) * vdd})
        assert ch.arc_start_problems(wrong, a, vdd) == [f"{a.out} at {(1 - want[j]) * vdd} V, not {want[j]} (load 1)"]
        del meas["b0_2"]
        assert ch.arc_start_problems(meas, a, vdd) == [f"LE at None V, not {want[2]} (load 0)"]
    c2 = ROOT / "tests" / "cases" / "skald_c2_schematic.spice"
    ch = Characterizer(c2, "skald_c2_1", C_ELEMENT, [0.08], [8], out_dir=tmp_path / "c2")
    # the C-element's four arcs: each input to its one output, rising and falling
    assert sorted((a.pin, a.out_dir) for a in ch.arcs) == [("A", "fall"), ("A", "rise"), ("B", "fall"), ("B", "rise")]
    for a in ch.arcs:
        q = int(a.out_dir == "fall")
        assert ch.expected_before(a) == (q,)
        assert ch.arc_start_problems({"b0_0": q * vdd}, a, vdd) == []
        assert ch.arc_start_problems({"b0_0": 0.5 * vdd}, a, vdd) == [f"Q at {0.5 * vdd} V, not {q} (load 0)"]


def test_views_take_a_stage(tmp_path, monkeypatch):
    """skald.views with a stage among the definitions (layout, extraction and the
    characterizer replaced: they have their own tests): the characterizer is given
    the stage's logic, both corners' Liberty hold its cell and the Verilog model its
    module."""
    from skald import views as V
    lib_defs = [D.load(definition(MEMBER)), D.load("skald_fill_1")]
    given = []

    class Char:
        def __init__(self, net, cell, logic, slews, loads, out_dir, workers, driver):
            given.append((cell, logic, slews, loads))
            self.cell, self.out = cell, Path(out_dir) / cell

        def run(self, corners):
            self.out.mkdir(parents=True, exist_ok=True)
            paths = {}
            for k in corners:
                paths[k.name] = self.out / f"{k.name}.json"
                paths[k.name].write_text(json.dumps(_made_up(self.cell, k.name)))
            return paths

    monkeypatch.setattr(V.D, "library", lambda: lib_defs)

    def layout_views(out, log=print):             # the netlist the characterization reads
        for cd in lib_defs:
            if cd.has_devices:
                p = Path(out) / "cells" / cd.name / f"{cd.name}_pex.spice"
                p.parent.mkdir(parents=True, exist_ok=True)
                p.write_text(f"* {cd.name}\n")
        return {"times": {}, "built": {"layout": [c.name for c in lib_defs], "pex": []}}
    monkeypatch.setattr(V, "build_layout_views", layout_views)
    monkeypatch.setattr(V, "areas", lambda lef: {MEMBER: AREA, "skald_fill_1": 2.4192})
    monkeypatch.setattr(V, "Characterizer", Char)
    monkeypatch.setattr(V, "reference_driver", lambda: None)
    r = V.build_views(tmp_path, 1, log=lambda s: None)
    assert [(c, type(lg).__name__, s, l) for c, lg, s, l in given] == [(MEMBER, "Stage", V.SLEWS, V.LOADS_FF)]
    assert r["built"]["char"] == [MEMBER]
    # a second build from the same netlist, spec and code characterizes nothing again
    given.clear()
    r = V.build_views(tmp_path, 1, log=lambda s: None)
    assert given == [] and r["built"]["char"] == []
    assert set(r["libs"]) == set(V.CORNER_NAMES)
    for k, lib in r["libs"].items():
        cell = next(c for c in liberty.read_liberty(lib).groups("cell") if c.args[0] == MEMBER)
        assert cell.groups("statetable")[0].args == ["L0 L1 RE RN", "IR0 IR1"], k
    text = (tmp_path / "verilog" / "skald.v").read_text()
    assert f"module {MEMBER} (L0, L1, RE, RN, R0, R1, LE" in text and "buf (LE, ~(IR0|IR1));" in text


def test_postlayout_main_on_a_stage(wchb, tmp_path, monkeypatch, capsys):
    """python3 -m skald.postlayout on views holding the stage alone, its netlist standing
    in for the extracted and the schematic one: the stimulus check passes at typ, the
    schematic's symmetry lines (rail 1's arcs against rail 0's, within 5 %) pass, and the
    report sets every measured edge of the 16 arcs beside the schematic's (a one-edge
    reset arc gives one row).  The schematic's characterization at the middle point is
    the fixture's (the same netlist, driver and point: its table holds the middle point),
    not run again."""
    from skald import postlayout as P
    assert (SLEWS[0], LOADS_FF[1]) == (P.SLEWS[len(P.SLEWS) // 2], P.LOADS_FF[len(P.LOADS_FF) // 2])
    given = []

    def characterize(netlist, cell, logic, out_dir, workers, corners, middle_only=False):
        given.append((Path(netlist).name, cell, middle_only, tuple(corners)))
        return {"typ": wchb["data"]}
    monkeypatch.setattr(P, "characterize", characterize)
    views = tmp_path / "views"
    d = views / "cells" / CELL
    d.mkdir(parents=True)
    (d / f"{CELL}_pex.spice").write_text(wchb["netlist"].read_text())
    (d / f"{CELL}.spice").write_text(wchb["netlist"].read_text())
    (views / "char" / CELL).mkdir(parents=True)
    (views / "char" / CELL / "typ.json").write_text(json.dumps(wchb["data"]))
    (views / "lib").mkdir()
    (views / "lib" / f"{CORNERS['typ'].lib_name}.lib").write_text(wchb["lib"].read_text())
    library = D.library()
    monkeypatch.setattr(D, "library", lambda: library + [D.load(definition(CELL))])
    out = tmp_path / "post"
    # the driver's edges as the characterization recorded them (skald.char.driver.shapes:
    # in its folder, or in the run's shared one)
    (out / "char" / "driver").mkdir(parents=True)
    rec = DR.shapes(reference_driver(), CORNERS["typ"], wchb["dir"] / "char" / "driver")
    (out / "char" / "driver" / "driver_typ.json").write_text(json.dumps(rec, indent=1) + "\n")
    rc = P.main(["--views", str(views), "--out", str(out), "--corners", "typ", "--workers", "2",
                 "--cells", CELL])
    printed = capsys.readouterr().out
    assert rc == 0, printed
    assert f"stimulus check {CELL} (extracted, typ, {len(stage().walk())} steps): PASS" in printed
    rows = [l for l in (out / "postlayout.md").read_text().splitlines() if l.startswith(f"| {CELL} | typ | ")]
    assert rows[0] == f"| {CELL} | typ | {len(stage().walk())} | PASS |", rows
    delays = [r.split(" | ")[2] for r in rows[1:]]
    want = [f"{p}->{o} {e}" for (p, o), (_, edges) in ARCS.items() for e in ("rise", "fall") if e in edges]
    assert delays == want and len(want) == 16, delays
    assert given == [(f"{CELL}.spice", CELL, True, ("typ",))]
    sym = [l for l in printed.splitlines() if l.startswith(f"schematic mirror {CELL} typ ")]
    assert [l.split(" typ ")[1].split(":")[0] for l in sym] == [
        "L0->R0 against L1->R1 cell_rise", "L0->R0 against L1->R1 cell_fall",
        "RE->R0 against RE->R1 cell_rise", "RE->R0 against RE->R1 cell_fall",
        "L0->LE against L1->LE cell_rise", "L0->LE against L1->LE cell_fall"], sym
    assert all(l.endswith("(limit 5 %): PASS") for l in sym), sym


def test_stage_capacitance_is_the_mean_over_distinct_changes():
    from skald.char.characterize import _mean_over_changes
    a = {"state": {"L0": 0, "RE": 1}, "q": (0, 0, 1)}
    b = {"state": {"L0": 0, "RE": 0}, "q": (0, 0, 1)}
    # change a taken three times (4 fF), change b once (2 fF): the walk's plain mean would be
    # 3.5 fF, the mean over the two changes is 3 fF whichever order the samples come in
    samples = [dict(a, pF=0.004)] * 3 + [dict(b, pF=0.002)]
    assert abs(_mean_over_changes(samples) - 0.003) < 1e-12
    assert abs(_mean_over_changes(samples[::-1]) - 0.003) < 1e-12
    # each change is the mean of its own samples first
    assert abs(_mean_over_changes([dict(a, pF=0.004), dict(a, pF=0.006), dict(b, pF=0.001)])
               - 0.003) < 1e-12


def test_every_output_of_a_stage_carries_the_table_load(tmp_path):
    """In an arc run of a stage each output is loaded by the table's capacitor (LE
    switches through a right rail); a dual-rail cell's other rails are not."""
    from skald.char.characterize import Characterizer
    from skald.char.corners import CORNERS as CC
    ch = Characterizer(NETLIST, CELL, stage(), SLEWS, LOADS_FF, out_dir=tmp_path / "c")
    arc = next(a for a in ch.arcs if a.out == "LE")
    deck, _ = ch.arc_deck(CC["typ"], arc, SLEWS[0])
    for k, c in enumerate(LOADS_FF):
        for node in (f"q{k}", f"q{k}_r0", f"q{k}_r1"):
            assert any(l.split()[1:4] == [node, "0", f"{c:g}f"] for l in deck.splitlines()
                       if l.startswith("CL")), (node, deck)
    from skald.dual import Dual
    dual = D.load(ROOT / "cells" / "skald_san2_1.toml")       # its pins and pairs: no simulation
    dnet = ROOT / "tests" / "cases" / "dual" / "syn_and.spice"
    dch = Characterizer(dnet, "syn_and", Dual(dual.pins, dual.dual, "syn_and"), SLEWS, LOADS_FF,
                        out_dir=tmp_path / "d")
    ddeck, _ = dch.arc_deck(CC["typ"], dch.arcs[0], SLEWS[0])
    assert len([l for l in ddeck.splitlines() if l.startswith("CL")]) == len(LOADS_FF)


@pytest.mark.parametrize("order", [1, -1])
def test_schematic_mirror_just_inside_and_just_past(wchb, order):
    """CI's step postlayout checks the library's stages on their schematics
    (skald.postlayout.schematic_symmetry): each arc of rail 1 within 5 % of rail 0's.
    Here on the test stage's characterization with made-up delays: just inside passes,
    just past fails, with the larger figure on either rail (order)."""
    from skald.postlayout import MIRROR_REL, schematic_symmetry
    assert MIRROR_REL["stage"] == 0.05          # as the test of skald_wchbt0_1's schematic had it
    j = len(LOADS_FF) // 2

    def even():
        d = json.loads(json.dumps(wchb["data"]))
        for a in d["arcs"]:
            for t in ("cell_rise", "cell_fall"):
                if t in a:
                    a[t] = [[0.1] * len(LOADS_FF)]
        return d
    lines, probs = schematic_symmetry(CELL, stage(), even(), "typ")
    assert probs == [] and len(lines) == 6, lines
    for rel, ok in ((MIRROR_REL["stage"] * (1 - 1e-4), True), (MIRROR_REL["stage"] * (1 + 1e-4), False)):
        d = even()
        key = ("RE", "R1") if order == 1 else ("RE", "R0")
        next(a for a in d["arcs"] if (a["related_pin"], a["pin"]) == key)["cell_rise"][0][j] = 0.1 * (1 + rel)
        _, probs = schematic_symmetry(CELL, stage(), d, "typ")
        assert (probs == []) is ok, (rel, probs)
        assert ok or "RE->R0 against RE->R1 cell_rise" in probs[0]
