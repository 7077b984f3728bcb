"""skald.drc.deck_modes and skald.drc_decks' arguments: which run mode each kit deck
gets (the main deck flat; the maximal deck flat, deep on a layout of
MAXIMAL_DEEP_FROM_UM2 or more), and the deck runner refusing what it does not do.
(The modes' timings and items are in the comment above MAIN_MODE in skald/drc.py.)"""
from __future__ import annotations

import klayout.db as kdb

from skald import drc, drc_decks


def _layout(path, w_um, h_um, top="t"):
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(top)
    c.shapes(ly.layer(8, 0)).insert(kdb.DBox(0, 0, w_um, h_um))
    ly.write(str(path))
    return path


def test_modes_by_area_on_each_side_of_the_limit(tmp_path):
    side = drc.MAXIMAL_DEEP_FROM_UM2 ** 0.5
    below = _layout(tmp_path / "below.gds", side - 0.01, side)
    at = _layout(tmp_path / "at.gds", side, side)
    assert drc.deck_modes(below, "t") == ("flat", "flat")
    assert drc.deck_modes(at, "t") == ("flat", "deep")


def test_the_top_cell_decides_not_the_file(tmp_path):
    g = tmp_path / "two.gds"
    ly = kdb.Layout()
    big, small = ly.create_cell("big"), ly.create_cell("small")
    big.shapes(ly.layer(8, 0)).insert(kdb.DBox(0, 0, 1000, 1000))
    small.shapes(ly.layer(8, 0)).insert(kdb.DBox(0, 0, 10, 10))
    ly.write(str(g))
    assert drc.deck_modes(g, "big")[1] == "deep"
    assert drc.deck_modes(g, "small")[1] == "flat"


def test_deck_runner_refuses_what_it_does_not_do(tmp_path, capsys):
    base = ["run_drc.py", f"--path={tmp_path / 'x.gds'}", "--topcell=t", f"--run_dir={tmp_path}",
            "--no_density"]
    assert drc_decks.main([]) == 2
    assert drc_decks.main(base + ["--main_mode=flat"]) == 2                   # one mode missing
    assert drc_decks.main(base + ["--main_mode=tiling", "--maximal_mode=deep"]) == 2
    assert drc_decks.main(base + ["--run_mode=flat", "--main_mode=flat", "--maximal_mode=deep"]) == 2
    err = capsys.readouterr().err
    assert "both --main_mode and --maximal_mode" in err and "tiling" in err and "per deck" in err


def test_deck_runner_refuses_run_drc_options_it_would_not_honour(tmp_path, capsys):
    """--table, --disable_extra_rules, density or --mp would change what the two decks
    check; the runner refuses them (with the kit's own argument parser) before any run."""
    from skald.kit import NoKit, kit_file
    try:
        script = kit_file("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    except NoKit as e:
        raise AssertionError(f"the deck runner's test needs the kit: {e}")
    base = [str(script), f"--path={tmp_path / 'x.gds'}", "--topcell=t", f"--run_dir={tmp_path / 'r'}",
            "--main_mode=flat", "--maximal_mode=deep"]
    for bad in (["--no_density", "--table=metal1"], ["--no_density", "--disable_extra_rules"], [],
                ["--no_density", "--mp=2"]):
        assert drc_decks.main(base + bad) == 2, bad
    assert not (tmp_path / "r").exists()
    assert "no --table" in capsys.readouterr().err
