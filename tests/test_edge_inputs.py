"""skald.pinrel.edge_inputs: the spec's 'input pins lie on Metal2 at the left and right
edges', judged from a LEF.  The cases in tests/cases/edge_inputs/ (their first line says
what each is): ok.lef passes; each other one moves, widens or re-layers one strip of one
pin, or garbles one, while every other pin stays as ok.lef has it, and must fail."""
from __future__ import annotations

from pathlib import Path

import pytest

from skald.pinrel import PinRelInputError, edge_inputs

CASES = Path(__file__).resolve().parent / "cases" / "edge_inputs"
INPUTS = {"scr_c2_1": ["A", "B"], "scr_wchb_1": ["L0", "RE"]}
FAIL = ["past_left_in", "past_left_out", "past_right_in", "past_right_out", "past_wide", "past_narrow",
        "past_second_strip", "metal1", "garbled_no_rect"]


def test_ok_passes():
    lines, probs = edge_inputs(CASES / "ok.lef", INPUTS)
    assert probs == []
    assert lines == ["OK   scr_c2_1: inputs on the edge tracks: A left, B right",
                     "OK   scr_wchb_1: inputs on the edge tracks: L0 left, RE left+right"]


@pytest.mark.parametrize("case", FAIL)
def test_one_strip_past_fails(case):
    lines, probs = edge_inputs(CASES / f"{case}.lef", INPUTS)
    assert len(probs) == 1, probs
    # the one damaged cell fails, the other passes
    assert sum(l.startswith("FAIL") for l in lines) == 1
    assert sum(l.startswith("OK") for l in lines) == 1


def test_every_case_is_listed():
    assert {p.stem for p in CASES.glob("*.lef")} == set(FAIL) | {"ok"}


def test_missing_cell_pin_or_file_fails():
    _, probs = edge_inputs(CASES / "ok.lef", {"scr_c2_1": ["A", "Z"]})
    assert any("no PIN Z" in p for p in probs)
    _, probs = edge_inputs(CASES / "ok.lef", {"scr_or4_1": ["A"]})
    assert probs == [f"{CASES / 'ok.lef'}: no MACRO scr_or4_1 with a SIZE"]
    _, probs = edge_inputs(CASES / "ok.lef", {})
    assert probs and "nothing to check" in probs[0]
    with pytest.raises(PinRelInputError):
        edge_inputs(CASES / "absent.lef", INPUTS)
