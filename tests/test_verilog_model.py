"""skald.verilog_model on a Liberty cell written here (an AND of two inputs, not a
Skald cell): every arc gives a specify path with its tables' middle point; an arc
with neither delay table, an output of a cell with inputs that has no arc, and a
timing group that names no related pin each fail, the arc named (never a model that
lacks the delay)."""
from __future__ import annotations

import pytest

from skald.liberty import parse_liberty
from skald.verilog_model import cell_model


def _table(kind: str, mid: float) -> str:
    vals = ", ".join(f'"{mid - 0.01:.3f}, {mid:.3f}, {mid + 0.01:.3f}"' for _ in range(3))
    return (f'{kind} (t3x3) {{ index_1 ("0.02, 0.08, 0.32"); index_2 ("0.002, 0.008, 0.032"); '
            f'values ({vals}); }}')


def _timing(pin: str, rise: float | None, fall: float | None) -> str:
    tabs = []
    if rise is not None:
        tabs += [_table("cell_rise", rise), _table("rise_transition", 0.05)]
    if fall is not None:
        tabs += [_table("cell_fall", fall), _table("fall_transition", 0.04)]
    return (f'timing () {{ related_pin : "{pin}"; timing_sense : positive_unate; '
            + " ".join(tabs) + " }")


def _lib(timings: str) -> str:
    return f"""library (t) {{
  cell (tand) {{
    pin (A) {{ direction : input; }}
    pin (B) {{ direction : input; }}
    pin (X) {{ direction : output; function : "A*B"; {timings} }}
  }}
}}
"""


def _cell(timings: str):
    return parse_liberty(_lib(timings)).groups("cell")[0]


def test_every_arc_gets_its_delay():
    v = cell_model(_cell(_timing("A", 0.11, 0.12) + _timing("B", 0.21, 0.22)))
    assert "(A => X) = (0.110, 0.120);" in v and "(B => X) = (0.210, 0.220);" in v
    # an arc with one edge carries its one delay for both
    v = cell_model(_cell(_timing("A", 0.11, None) + _timing("B", None, 0.22)))
    assert "(A => X) = (0.110, 0.110);" in v and "(B => X) = (0.220, 0.220);" in v


def test_an_arc_without_a_delay_table_fails_named():
    with pytest.raises(ValueError, match=r"tand: arc B -> X has neither a cell_rise nor a cell_fall table"):
        cell_model(_cell(_timing("A", 0.11, 0.12) + _timing("B", None, None)))
    with pytest.raises(ValueError, match=r"tand: arc A -> X has neither"):
        cell_model(_cell(_timing("A", None, None) + _timing("B", 0.21, 0.22)))


def test_an_output_without_arcs_or_related_pin_fails():
    with pytest.raises(ValueError, match=r"tand: output X has no timing arc"):
        cell_model(_cell(""))
    no_pin = _timing("A", 0.11, 0.12).replace('related_pin : "A"; ', "")
    with pytest.raises(ValueError, match=r"tand: a timing group of output X names no related_pin"):
        cell_model(_cell(no_pin))
    # a cell without inputs (a tie) has no arc to give
    tie = parse_liberty('library (t) { cell (ttie) { pin (HI) { direction : output; function : "1"; } } }')
    assert "specify" not in cell_model(tie.groups("cell")[0])
