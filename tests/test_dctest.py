"""The stated DC test of the tie cells (skald.dctest).

The tie cells are found from their definitions (cells/*.toml, class "tie"); the
load and the limit are each definition's [dc] section.  The gate
tie_within(drop_mv, max_drop_mv) gets a case just inside and just past the limit
for each tie (its output held towards the other rail) and for an output beyond
its rail.  Then tie cells written for these tests (tests/cases/dc/ties.spice) are
run in ngspice at typ and slow with each definition's load and limit: they pass.
Damaged runs fail: the output's device removed (skald.dctest.output_device_removed),
and a load twenty times the stated one.  CI's step dc runs the test and both
controls on the extracted library ties.
"""
from __future__ import annotations

import math
import tomllib
from pathlib import Path

import pytest

from skald.dctest import LOAD_PAST, DcTestError, output_device_removed, tie_dc, tie_deck, tie_within

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("typ", "slow")
STEP_MV = 0.001   # "just": one microvolt either side of the limit


def _ties() -> list[dict]:
    out = []
    for f in sorted((ROOT / "cells").glob("*.toml")):
        d = tomllib.loads(f.read_text())
        if d.get("class") != "tie":
            continue
        (pin, _), = [(p, v) for p, v in d["pins"].items() if v == "output"]
        out.append({"cell": d["name"], "output": pin, "level": int(d["logic"][pin]),
                    "ports": list(d["pins"]) + ["VDD", "VSS"],
                    "load_ua": d["dc"]["load_ua"], "max_drop_mv": d["dc"]["max_drop_mv"]})
    return out


TIES = _ties()
IDS = [t["cell"] for t in TIES]


def test_both_ties_are_defined():
    assert sorted(t["level"] for t in TIES) == [0, 1], TIES


# ------------------------------------------------------------------ the gate
@pytest.mark.parametrize("tie", TIES, ids=IDS)
def test_gate_just_inside_and_just_past(tie):
    lim = tie["max_drop_mv"]
    assert tie_within(lim - STEP_MV, lim)
    assert tie_within(lim, lim)
    assert not tie_within(lim + STEP_MV, lim)
    # an output driven beyond its own rail by as much does not hold it either
    assert tie_within(-(lim - STEP_MV), lim)
    assert not tie_within(-(lim + STEP_MV), lim)


def test_gate_refuses_nonsense():
    assert not tie_within(math.nan, 50.0)
    assert not tie_within(math.inf, 50.0)
    with pytest.raises(ValueError):
        tie_within(1.0, 0.0)
    with pytest.raises(ValueError):
        tie_within(1.0, -5.0)


# ------------------------------------------------------------------ the deck
def _sub(tmp_path: Path, ports: str) -> Path:
    f = tmp_path / "t.spice"
    f.write_text(f".subckt tcell {ports}\nR1 VDD {ports.split()[0]} 1k\n.ends\n")
    return f


def test_deck_draws_the_load_towards_the_other_rail(tmp_path):
    f = _sub(tmp_path, "VSS VDD HI")
    hi = tie_deck(f, "tcell", ["HI", "VDD", "VSS"], "HI", 1, 10, "typ")
    lo = tie_deck(f, "tcell", ["HI", "VDD", "VSS"], "HI", 0, 10, "typ")
    assert "ILOAD out vss DC 10u" in hi and "X1 vss vdd out tcell" in hi
    assert "ILOAD vdd out DC 10u" in lo
    assert ".lib cornerMOSlv.lib mos_tt" in hi
    slow = tie_deck(f, "tcell", ["HI", "VDD", "VSS"], "HI", 1, 10, "slow")
    assert ".lib cornerMOSlv.lib mos_ss" in slow and "VVDD vdd 0 1.08" in slow


def test_deck_errors(tmp_path):
    f = _sub(tmp_path, "VSS VDD HI")
    args = (f, "tcell", ["HI", "VDD", "VSS"], "HI")
    with pytest.raises(ValueError, match="corner"):
        tie_deck(*args, 1, 10, "nominal")
    with pytest.raises(ValueError, match="level"):
        tie_deck(*args, 2, 10, "typ")
    with pytest.raises(ValueError, match="load_ua"):
        tie_deck(*args, 1, -1, "typ")
    with pytest.raises(ValueError, match="supply"):
        tie_deck(f, "tcell", ["HI", "VDD"], "HI", 1, 10, "typ")
    with pytest.raises(DcTestError, match="no .subckt other"):
        tie_deck(f, "other", ["HI", "VDD", "VSS"], "HI", 1, 10, "typ")
    g = _sub(tmp_path, "VSS VDD LO")
    with pytest.raises(DcTestError, match="port LO of the subckt has no connection"):
        tie_deck(g, "tcell", ["HI", "VDD", "VSS"], "HI", 1, 10, "typ")


# ------------------------------------------------------------ ngspice runs
# on the tie cells of tests/cases/dc/ties.spice (written for these tests), with each
# definition's stated load and limit; CI's step dc runs the same test and the same two
# controls on the extracted library ties, at every built corner
SYNTHETIC = ROOT / "tests" / "cases" / "dc" / "ties.spice"
SYN = {1: ("syn_tiehi", "HI"), 0: ("syn_tielo", "LO")}


def _run(tie, netlist, load_ua, corner, run_dir):
    cell, out = SYN[tie["level"]]
    return tie_dc(netlist, cell, [out, "VDD", "VSS"], out, tie["level"], load_ua, corner, run_dir)


@pytest.mark.parametrize("tie", TIES, ids=IDS)
def test_tie_holds_its_rail(tie, tmp_path):
    for corner in CORNERS:
        r = _run(tie, SYNTHETIC, tie["load_ua"], corner, tmp_path / corner)
        assert r["ok"] and not r["op_trouble"], r
        assert 0 < r["drop_mv"] and tie_within(r["drop_mv"], tie["max_drop_mv"]), r
        rail = r["vdd"] if tie["level"] == 1 else 0.0
        assert abs(r["v_out"] - rail) * 1e3 == pytest.approx(r["drop_mv"])


@pytest.mark.parametrize("tie", TIES, ids=IDS)
def test_output_device_removed_fails(tie, tmp_path):
    cell, out = SYN[tie["level"]]
    dmg, dev = output_device_removed(SYNTHETIC, cell, out, tmp_path / "damaged.spice")
    assert dev == {"HI": "XP", "LO": "XN"}[out]
    text = dmg.read_text()
    assert text.startswith("* deliberate test bug: ")
    body = text.split(f".subckt {cell} ", 1)[1].split(".ends", 1)[0]
    assert f"\n{dev} " not in body and body.count("\n") == 4, body     # only that device gone
    r = _run(tie, dmg, tie["load_ua"], "typ", tmp_path / "run")
    assert not r["ok"] and r["op_trouble"], r
    assert not tie_within(r["drop_mv"], tie["max_drop_mv"]), r


def test_output_device_removed_needs_one_device(tmp_path):
    f = tmp_path / "two.spice"
    f.write_text(".subckt two VSS VDD HI\nXP1 HI n VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
                 "XP2 HI n VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(DcTestError, match="2 devices of two have HI"):
        output_device_removed(f, "two", "HI", tmp_path / "x.spice")
    with pytest.raises(DcTestError, match="0 devices of two have LO"):
        output_device_removed(f, "two", "LO", tmp_path / "x.spice")


@pytest.mark.parametrize("tie", TIES, ids=IDS)
def test_load_far_past_the_stated_one_fails(tie, tmp_path):
    r = _run(tie, SYNTHETIC, LOAD_PAST * tie["load_ua"], "slow", tmp_path / "run")
    assert not tie_within(r["drop_mv"], tie["max_drop_mv"]), r
