"""The batched ngspice runs of the characterizer (skald.char.spice.Session): a run by
alter on a loaded circuit gives the figures of its deck run alone, and a failing deck or
a dying ngspice is an error that names the deck.

Small cases of their own: the C-element schematic fixture (8 devices), one or two
loads, one or two slews, typ.  A missing kit fails with nokit (never a skip).
"""
from __future__ import annotations

import json
import os
import stat
from pathlib import Path

import pytest

from skald.char.cells import C_ELEMENT
from skald.char.characterize import Characterizer
from skald.char.corners import CORNERS
from skald.char.spice import Session, _variant, read_raw_ascii, run_ngspice
from skald.kit import pdk_root

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "cases" / "skald_c2_schematic.spice"
TYP = CORNERS["typ"]


def _deck(pwl_a: str, pwl_b: str, tran: str, extra: str = "") -> list[str]:
    return ["* case", "VA in_a 0 PWL(" + pwl_a + ")", "VB in_b 0 PWL(" + pwl_b + ")",
            "X0 in_a in_b q vdd vss skald_c2_1", extra, tran, ".end"]


# ------------------------------------------------------------------ no simulation
def test_variant_alters_only_pwl_sources_and_the_transient():
    base = _deck("0n 0", "0n 0", ".tran 1n 1n 0 0.02n")
    same_circuit = _deck("0n 0 1n 0 1.02n 1.2", "0n 0", ".tran 2n 2n 0 0.02n")
    assert _variant(base, same_circuit) == ["alter @va[pwl] = [ 0n 0 1n 0 1.02n 1.2 ]", "tran 2n 2n 0 0.02n"]
    # both sources changed, in deck order
    both = _deck("0n 1.2", "0n 0 1n 0 1.02n 1.2", ".tran 2n 2n 0 0.02n")
    assert _variant(base, both) == ["alter @va[pwl] = [ 0n 1.2 ]", "alter @vb[pwl] = [ 0n 0 1n 0 1.02n 1.2 ]",
                                    "tran 2n 2n 0 0.02n"]
    # anything else is another circuit: a source on other nodes, another line, a line more
    moved = [l.replace("VB in_b 0", "VB in_a 0") for l in same_circuit]
    assert _variant(base, moved) is None
    assert _variant(base, _deck("0n 0", "0n 0", ".tran 1n 1n 0 0.02n", ".ic v(q)=0")) is None
    assert _variant(base, base[:-1] + ["CL q 0 2f", ".end"]) is None
    # no .tran: nothing to run
    assert _variant(base[:-2] + [".end"], base[:-2] + [".end"]) is None


# ------------------------------------------------------------------ ngspice
@pytest.fixture(scope="module")
def kit():
    pdk_root()           # no kit: fails here, saying nokit
    return True


def _setup_arcs(ch):
    return [next(a for a in ch.arcs if a.pin == "A" and a.out_dir == d) for d in ("rise", "fall")]


def test_alter_runs_equal_their_decks_alone(kit, tmp_path):
    """Two setups of the C-element (setup decks differing in their sources and length)
    in one session in the order X, Y, X: the second X is run by alter from Y's sources,
    so it fails if the session compared with the first deck it sourced rather than the
    sources the circuit holds.  Each run's state.raw equals, to the last digit written,
    the one of its deck run alone in ``ngspice -b``; so do the measured runs of an arc at
    two slews against their decks alone."""
    ch = Characterizer(FIXTURE, "skald_c2_1", C_ELEMENT, [0.02, 0.32], [2, 32], out_dir=tmp_path / "c",
                       workers=1)
    ax, ay = _setup_arcs(ch)
    x, y = (ch.setup_deck(TYP, a, control=False) for a in (ax, ay))
    assert _variant(x.splitlines(), y.splitlines()) is not None      # one circuit: alter
    order = [("x1", x, ax), ("y", y, ay), ("x2", x, ax)]
    with Session(tmp_path / "ses") as ses:
        for name, deck, _ in order:
            rd = tmp_path / "batch" / name
            ses.run_tran(rd, deck, after=["linearize", f"write {rd / 'state.raw'}"])
        hows = [r["how"] for r in ses.record]
    assert hows == ["source", "alter", "alter"], hows
    for name, _, arc in order:
        alone = tmp_path / "alone" / name
        run_ngspice(alone, ch.setup_deck(TYP, arc))          # the standalone deck (its .control writes)
        got = read_raw_ascii(tmp_path / "batch" / name / "state.raw")
        want = read_raw_ascii(alone / "state.raw")
        assert got["names"] == want["names"] and got["points"][-1] == want["points"][-1], name
    # an arc's measured runs (one circuit, the second slew by alter) and its decks alone
    arc = next(a for a in ch.arcs if a.pin == "B" and a.out_dir == "rise")
    rows = ch._run_arc_rows(TYP, arc, [0, 1])
    rec = json.loads((ch._arc_dir(TYP, arc) / "session" / "session.json").read_text())
    assert [r["how"] for r in rec["runs"]] == ["source", "source", "alter"] and rec["cpu_s"] > 0, rec
    for si, (d, s, _) in enumerate(rows):
        deck = (ch._arc_dir(TYP, arc) / f"s{si}" / "deck.cir").read_text()
        m = run_ngspice(tmp_path / "alone" / f"s{si}", deck)["meas"]
        assert d == [m["d0"] * 1e9, m["d1"] * 1e9] and s == [m["s0"] * 1e9, m["s1"] * 1e9], (si, d, s, m)


def test_a_failed_measurement_is_the_callers_and_the_session_goes_on(kit, tmp_path):
    """A .meas that never triggers leaves its value out (the characterizer's checks name
    the run, as after ngspice -b); the session runs the next deck."""
    ch = Characterizer(FIXTURE, "skald_c2_1", C_ELEMENT, [0.08], [8], out_dir=tmp_path / "c", workers=1)
    x = ch.setup_deck(TYP, _setup_arcs(ch)[0], control=False)
    never = x.replace(".end", ".meas tran never WHEN v(q0)=5\n.end")
    with Session(tmp_path / "ses") as ses:
        r1 = ses.run_tran(tmp_path / "r1", never)
        r2 = ses.run(tmp_path / "r2", x.replace(".end", ".meas tran vq FIND v(q0) AT=0.5n\n.end"))
    assert r1["meas"].get("never") is None and Path(r1["log"]).is_file()
    assert r2["meas"]["vq"] is not None


def test_a_failing_deck_names_itself_and_closes_the_session(kit, tmp_path):
    """A deck with a device of no model: ngspice's error line, the deck named; the
    session is closed afterwards (a further run says so).  A deck whose include is
    missing makes ngspice end: the run names the deck and the exit code."""
    bad = "* bad\nV1 a 0 1\nR1 a 0 1k\nM1 a a 0 0 nomodel\n.tran 1p 2p\n.end\n"
    ses = Session(tmp_path / "ses")
    with pytest.raises(RuntimeError, match=r"ngspice failed: on .*r1/deck\.cir: Error"):
        ses.run_tran(tmp_path / "r1", bad)
    with pytest.raises(RuntimeError, match="is closed"):
        ses.run(tmp_path / "r2", bad)
    assert ses.closed and json.loads((tmp_path / "ses" / "session.json").read_text())["broken"]
    missing = f"* bad\n.include {tmp_path / 'missing.spice'}\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 2p\n.end\n"
    with pytest.raises(RuntimeError, match=r"ended \(exit status 1\) while running .*r3/deck\.cir"):
        Session(tmp_path / "ses2").run_tran(tmp_path / "r3", missing)


def test_a_dying_ngspice_fails_the_run_it_was_running(kit, tmp_path, monkeypatch):
    """An ngspice that ends in the middle of a run (here a stand-in on PATH that
    answers the session's start and exits with 3 on the first deck): a RuntimeError
    naming that deck and the exit code, never an empty result."""
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n"
                    "while read -r line; do\n"
                    "  case \"$line\" in\n"
                    "    echo*) echo \"${line#echo }\" ;;\n"
                    "    source*) echo 'half a line'; exit 3 ;;\n"
                    "  esac\n"
                    "done\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    ses = Session(tmp_path / "ses")
    with pytest.raises(RuntimeError, match=r"ended \(exit status 3\) while running .*dies/deck\.cir"):
        ses.run(tmp_path / "dies", "* any\n.end\n")
    assert (tmp_path / "dies" / "deck.log").read_text().startswith("half a line")
