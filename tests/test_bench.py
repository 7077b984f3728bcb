"""skald.char.bench without simulation: its table points, the CPU by kind of run from
session records, and the report with and without the figure of the old way."""
from __future__ import annotations

import json

import pytest

from skald.char.bench import markdown, session_kinds, table_points


def test_table_points_count_each_code_and_edge():
    one = {"arcs": [{"cell_rise": [[1, 2, 3]] * 3, "cell_fall": [[1, 2, 3]] * 3}]}
    assert table_points(one) == 18
    # an arc that two codes switch: each code's tables (its worst-of tables not again)
    two = {"arcs": [{"cell_rise": [[1, 2]] * 2, "cell_fall": [[1, 2]] * 2,
                     "codes": [{"cell_rise": [[1, 2]] * 2, "cell_fall": [[1, 2]] * 2},
                               {"cell_rise": [[1, 2]] * 2}]}]}
    assert table_points(two) == 12
    assert table_points({"arcs": []}) == 0


def _session(d, runs, cpu):
    d.mkdir(parents=True)
    (d / "session.json").write_text(json.dumps({"cpu_s": cpu, "rc": 0, "broken": None, "runs": runs}))


def test_session_kinds_sum_the_records(tmp_path):
    base = tmp_path / "skald_x" / "runs" / "typ"
    _session(base / "session_0_arcs", [
        {"run": str(base / "arc_A_rise" / "setup"), "how": "source", "seconds": 1, "cpu": 1.0},
        {"run": str(base / "arc_A_rise" / "s0"), "how": "source", "seconds": 1, "cpu": 2.0},
        {"run": str(base / "arc_A_rise" / "s1"), "how": "alter", "seconds": 1, "cpu": 1.5}], 5.0)
    _session(base / "session_1_walk", [
        {"run": str(base / "walk"), "how": "deck", "seconds": 1, "cpu": 3.0},
        {"run": str(base / "leakage" / "op"), "how": "deck", "seconds": 1, "cpu": 0.5}], 3.75)
    k = session_kinds(tmp_path)
    assert k["sessions"] == 2 and k["runs_by_how"] == {"source": 2, "alter": 1, "deck": 2}
    assert k["kinds"] == {"setup": {"runs": 1, "cpu_s": 1.0}, "measured": {"runs": 2, "cpu_s": 3.5},
                          "walk": {"runs": 1, "cpu_s": 3.0}, "leakage": {"runs": 1, "cpu_s": 0.5}}
    assert k["session_own_cpu_s"] == 0.8
    assert session_kinds(tmp_path / "none") is None
    _session(base / "session_2_bad", [], None)
    with pytest.raises(RuntimeError, match="without its CPU"):
        session_kinds(tmp_path)


def _figures(cpu, pts):
    run = ["The run that made this report:", "", "- commit: abc", "- date: 2026-12-18 (UTC)",
           "- command: `x`", ""]
    cells = {"skald_a": {"wall_s": 1, "ngspice_cpu_s": cpu, "python_cpu_s": 1.0, "points": pts},
             "skald_tie": {"wall_s": 1, "ngspice_cpu_s": 0.2, "python_cpu_s": 0.0, "points": 0}}
    lib = {"wall_s": 2, "ngspice_cpu_s": cpu + 0.2 + 4.0, "python_cpu_s": 1.0, "points": pts}
    lib["cpu_s"] = lib["ngspice_cpu_s"] + lib["python_cpu_s"]
    lib["cpu_s_per_point"] = lib["cpu_s"] / pts
    return {"run": run, "workers": 2, "corners": ["typ"], "load_average": [1.0, 2.0],
            "driver": {"wall_s": 1, "ngspice_cpu_s": 4.0, "python_cpu_s": 0.0},
            "cells": cells, "library": lib, "sessions": None}


def test_report_sets_now_beside_before():
    now, before = _figures(9.0, 18), _figures(19.0, 18)
    text = markdown(now, before)
    assert "| skald_a | 18 | 20.0 | 10.0 | 1.111 | 0.556 | 0.50 |" in text
    assert "| skald_tie | 0 | 0.2 | 0.2 | - | - | 1.00 |" in text
    assert "Now / before: 0.59 in CPU seconds." in text and "- commit: abc" in text
    alone = markdown(now, None)
    assert "| skald_a | 18 | - | 10.0 | - | 0.556 | - |" in alone and "no figure given" in alone


def test_the_views_cell_lines_are_read():
    from skald.char.bench import _CELL_LINE
    m = _CELL_LINE.match("[3/16] skald_c2_1: characterized at typ, slow (3.5 s)")
    assert m and m.groups() == ("skald_c2_1", "characterized")
    m = _CELL_LINE.match("skald_c2_1: characterized at typ, slow (3.5 s)")
    assert m and m.group(1) == "skald_c2_1"
    m = _CELL_LINE.match("skald_c2_1: characterized at typ, slow (3.5 s) [3/16]")     # as views writes it
    assert m and m.groups() == ("skald_c2_1", "characterized")
    assert _CELL_LINE.match("[3/16] skald_c2_1: as before at typ, slow (0.0 s)").group(2) == "as before"
    assert _CELL_LINE.match("characterization: 16 of 16 cells characterized; Liberty (typ, slow) "
                            "and Verilog written") is None
