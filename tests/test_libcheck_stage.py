"""Simulated check of one pipeline stage by skald.libcheck: syn_wchb, a stage written for
these tests (tests/cases/stage/syn_wchb.spice, its definition tests/cases/stage/defs/;
not a Skald cell), driven through the stage's protocol from reset, against
tests/cases/stage/syn_wchb_typ.lib, a Liberty of one slew and two loads whose figures
come from a quick ngspice run of the same netlist (tests/cases/stage/quick_char.py);
every entry compared and every damaged copy caught.  CI's step libcheck runs the check
on the library's stages.  Needs the kit, ngspice and OpenSTA: without them the tests
fail (nokit), they are never skipped."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from skald.libcheck import check, damage
from skald.libcheck.libview import lookups, read
from skald.libcheck.logic import arcs_of

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stage"
CELL = "syn_wchb"
NETLIST = CASES / "syn_wchb.spice"
LIB = CASES / "syn_wchb_typ.lib"
LEF = CASES / "syn_wchb.lef"
POINTS = {(0, 0), (0, 1)}                                # the Liberty's 1 x 2 table points
# the stage's definition (a <cell>.toml with [stage])
DEFS = [CASES / "defs"]


def schematic_views(d: Path) -> Path:
    """A views folder holding the stage's netlist where the check reads the extracted one."""
    net = d / "views" / "cells" / CELL / f"{CELL}_pex.spice"
    net.parent.mkdir(parents=True)
    shutil.copyfile(NETLIST, net)
    return d / "views"


@pytest.fixture(scope="module")
def stage_run(tmp_path_factory):
    d = tmp_path_factory.mktemp("libcheck_stage")
    sims = check.simulate(schematic_views(d), {"typ": LIB}, d / "run", workers=2, definitions=DEFS)
    return d, sims


def test_benches_walk_the_protocol(stage_run):
    _, sims = stage_run
    sim = sims["typ"]
    lg = read(LIB, **lookups(DEFS)).cells[CELL].logic
    assert lg.stage is not None and sim["definitions"] == [str(p) for p in DEFS]
    start = lg.start()
    assert sim["walks"][CELL]["start"] == [list(start[0]), list(start[1])]
    assert start[0] == (0, 0, 1, 0)                      # reset: L spacer, RE high, RN low
    benches = sim["benches"]
    assert len(benches) == len(POINTS)                   # every table point
    moves = {(s, i) for s in lg.reachable() for i in lg.moves(s)}
    for b in benches:
        assert b["load_pF"] > 0
        for o in ("r0", "r1", "le"):                     # every output carries the table's load
            assert sim["net_loads"][f"{b['name']}_o_{o}"] == b["load_pF"]
        taken = set()
        for s in b["steps"]:
            st = (tuple(s["before"][0]), tuple(s["before"][1]))
            taken.add((st, lg.inputs.index(s["pin"])))
        assert taken == moves                            # every move from every reachable state
    assert len(sim["leakage"][CELL]) == len(lg.reachable())


def test_stage_liberty_passes(stage_run):
    _, sims = stage_run
    cmp = check.compare(sims["typ"], LIB, LEF)
    assert cmp["problems"] == []
    lg = read(LIB, **lookups(DEFS)).cells[CELL].logic
    want = {(p, e, o, oe) for (p, o), edges in arcs_of(lg).items() for e, oe in edges}
    have = {}
    for r in cmp["delay"]:
        pin, idir, _, o, od = r["arc"].split()
        have.setdefault((pin, idir, o, od), set()).add(r["point"])
    assert set(have) == want                             # every arc edge ...
    assert all(v == POINTS for v in have.values())       # ... at every point
    assert {r["pin"] for r in cmp["cap"]} == {"L0", "L1", "RE", "RN"}
    assert len(cmp["leak"]) == len(lg.reachable()) + 1   # every state and cell_leakage_power
    assert cmp["area"] == [{"cell": CELL, "lib": 50.8032, "lef": pytest.approx(50.8032)}]


def test_every_damaged_copy_caught(stage_run):
    d, sims = stage_run
    outs = damage.run_damages(sims, LIB, d / "damaged", LEF, workers=2)
    assert outs[0].control and outs[0].ok, outs[0].line()
    missed = [o.line() for o in outs if not o.ok]
    assert missed == []
    names = [o.name for o in outs]
    for kind in ("statetable row 1 next IR0 L -> H", "statetable row 1 next IR0 L -> X",
                 "LE state_function IR0 -> IR1", "internal_node of R0 and R1 swapped",
                 "timing 9 (RN) removed", "timing L1 -> R0 added", "leakage in reset",
                 "RN) cell_fall doubled", "RN) timing_sense flipped", "area x1.02",
                 "RN rise_capacitance_range min/max swapped"):
        assert any(kind in n for n in names), kind
    assert len(names) == len(set(names))


def test_without_its_netlist_the_check_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no extracted netlist"):
        check.simulate(tmp_path / "views", {"typ": LIB}, tmp_path / "run", workers=1, definitions=DEFS)
