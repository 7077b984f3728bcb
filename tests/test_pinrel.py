"""The dual-rail pin relation (skald.pinrel) on the committed LEF cases in
tests/cases/pinrel/ (README.md there lists them) with the definition
tests/cases/pinrel/cells/skald_dualpin_1.toml.

The good macro passes; a false pin moved by one grid step (5 nm) either way in
x or y, a true pin moved in y, one grid step taller, shorter or wider, a pair
that translates but is not a mirror image (and the reverse), a true pin one
track off the edge, both pins moved inwards (v_x off the track grid), pins one
grid step too short for a Via2 at either end: each fails, naming the pair and
the relation.  Just inside: both pins moved together by 5 nm in y either way, a
glide of one whole Metal3 track, pins exactly one Via2 landing tall: pass."""
import subprocess
import sys
from pathlib import Path

import pytest

from skald import pinrel as P
from skald.template import SITE_W as T_SITE

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pinrel"
CELLS = CASES / "cells"
CELL = "skald_dualpin_1"
PAIRS = {"A": ("A0", "A1"), "B": ("B0", "B1")}

TRANSL, GLIDE, GRID, OFFS = "routing translation", "cell glide reflection", "routing grid", "routing offsets"
FAILS = {
    "f_x_plus": ("A", [GLIDE, "local symmetry of A1", "local symmetry of A0", GRID, OFFS]),
    "f_x_minus": ("A", [GLIDE, "local symmetry of A1", "local symmetry of A0", GRID, OFFS]),
    "f_y_plus": ("A", [GRID, OFFS]),
    "f_y_minus": ("A", [GRID, OFFS]),
    "t_y_plus": ("A", [GRID, OFFS]),
    "t_taller": ("A", [TRANSL, GLIDE]),
    "t_shorter": ("A", [TRANSL, GLIDE]),
    "t_wider": ("A", [TRANSL, GLIDE, "local symmetry of A1"]),
    "not_mirror": ("B", [GLIDE, "local symmetry of B1", "local symmetry of B0"]),
    "not_translate": ("B", [TRANSL, "local symmetry of B1", "local symmetry of B0", GRID]),
    "t_off_track": ("A", [GLIDE, "local symmetry of A1", "local symmetry of A0", OFFS]),
    "both_inward": ("A", [GRID]),
    "short_bottom": ("A", [OFFS]),
    "short_top": ("A", [OFFS]),
}
# just inside: (case, the routing offsets line of pair A)
PASSES = {
    "good": "Metal3 tracks 2..5 on A1 (Via2 at x = 3.36 um) -> tracks 2..5 on A0 (x = 0.48 um): offset +0 track(s)",
    "both_y_plus": "Metal3 tracks 3..5 on A1 (Via2 at x = 3.36 um) -> tracks 3..5 on A0",
    "both_y_minus": "Metal3 tracks 2..4 on A1 (Via2 at x = 3.36 um) -> tracks 2..4 on A0",
    "glide_track": "Metal3 tracks 2..5 on A1 (Via2 at x = 3.36 um) -> tracks 1..4 on A0 (x = 0.48 um): "
                   "offset -1 track(s)",
    "short_ok": "Metal3 tracks 3 on A1 (Via2 at x = 3.36 um) -> tracks 3 on A0",
}


def run(case, *extra):
    return P.main([str(CASES / f"{case}.lef"), "--cells-dir", str(CELLS), *extra])


def test_every_case_file_is_used():
    used = set(FAILS) | set(PASSES) | {"off_grid", "no_b1"}
    assert {p.stem for p in CASES.glob("*.lef")} == used


@pytest.mark.parametrize("case", sorted(PASSES))
def test_just_inside_passes(case, capsys):
    assert run(case) == 0
    out = capsys.readouterr().out
    assert "FAIL" not in out
    assert f"OK   routing offsets: {PASSES[case]}" in out
    assert "v = (-2.88, " in out and "mirror axis x = 1.92 um (W 3.84)" in out
    assert "B (false B0, true B1)" in out
    assert f"pin relation of 2 pair(s) in 1 cell(s) from {CASES / case}.lef: OK" in out


@pytest.mark.parametrize("case", sorted(FAILS))
def test_just_past_fails_naming_pair_and_relation(case, capsys):
    assert run(case) == 1
    out = capsys.readouterr().out
    pair, relations = FAILS[case]
    f, t = PAIRS[pair]
    fails = [line for line in out.splitlines() if line.startswith("FAIL ")]
    for rel in relations:
        assert any(line.startswith(f"FAIL {CELL} pair {pair} ({f}/{t}): {rel}") for line in fails), (rel, out)
    # exactly these relations fail, and only in this pair
    assert len(fails) == len(relations), out
    assert out.rstrip().endswith("FAIL (1 pair(s))")


def test_check_pair_api():
    macros = P.read_lef(CASES / "glide_track.lef")
    r = P.check_pair(macros[CELL], "A0", "A1", "A", CELL)
    assert r.ok
    assert r.W == 3840 and r.v == (-2880, -420)
    assert r.offsets == [(2, 1), (3, 2), (4, 3), (5, 4)]
    # the reverse pair (true as false): v negated, the relations still hold
    r = P.check_pair(macros[CELL], "A1", "A0", "A", CELL)
    assert r.ok and r.v == (2880, 420)
    bad = P.check_pair(P.read_lef(CASES / "t_taller.lef")[CELL], "A0", "A1")
    assert not bad.ok
    assert [c.relation.split()[0:2] for c in bad.checks if not c.ok] == [["routing", "translation"],
                                                                         ["cell", "glide"]]


def test_input_pairs_from_the_definition():
    pairs, notes = P.input_pairs(CELLS / f"{CELL}.toml")
    assert pairs == {"A": ("A0", "A1"), "B": ("B0", "B1")}
    assert notes == ["pair Z (Z0/Z1): outputs, not an input pair, not checked"]
    assert P.dual_cells(CELLS) == [CELL]


DEF = """name = "skald_x_1"
[pins]
A0 = "input"
A1 = "input"
Z0 = "output"
"""


@pytest.mark.parametrize("tail,msg", [
    ('[dual.pairs]\nA = ["A0", "Z0"]\n', ":7: pair A mixes an input and an output"),
    ('[dual.pairs]\nA = ["A0", "A2"]\n', ":7: pair A: pin A2 is not in [pins]"),
    ('[dual.pairs]\nA = ["A0"]\n', ":7: pair A must be [false pin, true pin]"),
    ('[dual]\nx = 1\n', ":6: [dual] has no pairs table"),
    ('[dual.pairs\n', "skald_x_1.toml: "),
    ('', "skald_x_1.toml: no [dual] or [stage] table"),
])
def test_bad_definitions_name_file_and_line(tmp_path, tail, msg):
    p = tmp_path / "skald_x_1.toml"
    p.write_text(DEF + tail)
    with pytest.raises(P.PinRelInputError) as e:
        P.input_pairs(p)
    assert msg in str(e.value)


def test_bad_input_exits_2(tmp_path, capsys):
    assert run("off_grid") == 2
    assert f"{CASES / 'off_grid.lef'}:29: RECT value 2.247 is off the 5 nm grid" in capsys.readouterr().err
    assert run("no_b1") == 2
    assert f"MACRO {CELL}: no PIN B1" in capsys.readouterr().err
    assert P.main([str(tmp_path / "none.lef"), "--cells-dir", str(CELLS)]) == 2
    assert "none.lef: no such file" in capsys.readouterr().err
    assert run("good", "--cell", "skald_nope_1") == 2
    assert "skald_nope_1.toml: no such file" in capsys.readouterr().err
    # a folder with no [dual] definition: nothing to check is not a pass
    (tmp_path / "skald_x_1.toml").write_text(DEF)
    assert P.main([str(CASES / "good.lef"), "--cells-dir", str(tmp_path)]) == 2
    assert "no cell definition has [dual]" in capsys.readouterr().err
    # a definition with [dual] whose macro the LEF lacks
    (tmp_path / "skald_x_1.toml").write_text(DEF + '[dual.pairs]\nA = ["A0", "A1"]\n')
    assert P.main([str(CASES / "good.lef"), "--cells-dir", str(tmp_path)]) == 2
    assert "no MACRO skald_x_1" in capsys.readouterr().err


def test_cli():
    def cli(case, *extra):
        return subprocess.run([sys.executable, "-m", "skald.pinrel", str(CASES / f"{case}.lef"),
                               "--cells-dir", str(CELLS), *extra], cwd=ROOT, capture_output=True, text=True)
    r = cli("good")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "OK   routing translation A0 = T_v(A1)" in r.stdout
    assert "OK   cell glide reflection A0 = T_(0,v_y) o S(x -> W - x)(A1)" in r.stdout
    assert "OK   local symmetry of A1 about x = 3.36 um (W/2 - v_x/2)" in r.stdout
    assert "OK   local symmetry of A0 about x = 0.48 um (W/2 + v_x/2)" in r.stdout
    r = cli("f_y_plus", "--cell", CELL)
    assert r.returncode == 1
    assert (f"FAIL {CELL} pair A (A0/A1): routing grid: T_v maps the tracks onto the tracks: "
            "v_y = 0.005 um is not a whole number of Metal3 tracks (0.42 um)") in r.stdout


# ---------------------------------------------------------------- pipeline stages
STAGE = DEF.replace('Z0 = "output"\n', 'Z0 = "output"\nZ1 = "output"\nE = "input"\nF = "output"\nN = "input"\n')


def test_a_stage_left_pair_is_an_input_pair(tmp_path):
    p = tmp_path / "skald_x_1.toml"
    p.write_text(STAGE + '[stage]\nleft = ["A0", "A1"]\nright = ["Z0", "Z1"]\nright_enable = "E"\n'
                 'left_enable = "F"\nreset = "N"\nreset_to = "spacer"\n')
    pairs, notes = P.input_pairs(p)
    assert pairs == {"left": ("A0", "A1")}
    assert notes == ["[stage] pair right (Z0/Z1): outputs, not an input pair, not checked"]
    assert P.dual_cells(tmp_path) == ["skald_x_1"]


@pytest.mark.parametrize("stage,msg", [
    ('[stage]\nleft = ["A0", "Z0"]\n', ":11: [stage] pair left mixes an input and an output"),
    ('[stage]\nleft = ["A0", "A2"]\n', ":11: [stage] pair left: pin A2 is not in [pins]"),
    ('[stage]\nleft = "A0"\n', ":11: [stage] pair left must be [false pin, true pin]"),
    ('[stage]\nreset = "N"\n', ":10: [stage] has no left pair"),
])
def test_bad_stage_definitions_name_file_and_line(tmp_path, stage, msg):
    p = tmp_path / "skald_x_1.toml"
    p.write_text(STAGE + stage)
    with pytest.raises(P.PinRelInputError) as e:
        P.input_pairs(p)
    assert msg in str(e.value)


# the library's stage cells (the WCHB members' left pairs): CI's step pinrel (every
# dual-rail and stage cell's pairs, from the built and the committed LEF) and step
# damage (each one's pin moved by one grid step must fail)
