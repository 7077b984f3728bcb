"""The stated DC test of the tie cells (skald.dctest).

The tie cells are found from their definitions (cells/*.toml, class "tie"); the
load and the limit are each definition's [dc] section.  The gate
tie_within(drop_mv, max_drop_mv) gets a case just inside and just past the limit
for each tie (its output held towards the other rail) and for an output beyond
its rail.  Then each tie is built from source, extracted with Magic, and run in
ngspice at typ and slow: it passes.  Damaged runs fail: the output's device
removed from the extracted netlist, and a load twenty times the stated one.
"""
from __future__ import annotations

import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from skald import pex
from skald.dctest import DcTestError, tie_dc, tie_deck, tie_within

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


# ------------------------------------------------------------ real ngspice runs
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Each tie built from source and extracted with Magic."""
    out = tmp_path_factory.mktemp("tie_build")
    cells = [t["cell"] for t in TIES]
    r = subprocess.run([sys.executable, "-m", "skald.build", "--out", str(out), *cells],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    nets = {}
    for t in TIES:
        c = t["cell"]
        sp = out / "pex" / f"{c}_pex.spice"
        net = pex.extract(out / "cells" / c / f"{c}.gds", c, sp, run_root=out / "pexruns")
        assert len(net.devices) == pex.count_schematic_devices(out / "cells" / c / f"{c}.spice", c)
        nets[c] = (sp, net)
    return {"dir": out, "nets": nets}


def _run(tie, netlist, load_ua, corner, run_dir):
    return tie_dc(netlist, tie["cell"], tie["ports"], tie["output"], tie["level"], load_ua,
                  corner, run_dir)


@pytest.mark.parametrize("tie", TIES, ids=IDS)
def test_extracted_tie_holds_its_rail(tie, extracted, tmp_path):
    sp, _ = extracted["nets"][tie["cell"]]
    for corner in CORNERS:
        r = _run(tie, sp, tie["load_ua"], corner, tmp_path / corner)
        assert r["ok"] and not r["op_trouble"], r
        assert 0 < r["drop_mv"] and tie_within(r["drop_mv"], tie["max_drop_mv"]), r
        rail = r["vdd"] if tie["level"] == 1 else 0.0
        assert abs(r["v_out"] - rail) * 1e3 == pytest.approx(r["drop_mv"])


@pytest.mark.parametrize("tie", TIES, ids=IDS)
def test_output_device_removed_fails(tie, extracted, tmp_path):
    sp, net = extracted["nets"][tie["cell"]]
    out = tie["output"].lower()
    drv = [d.name for d in net.devices if out in (d.nodes[0].lower(), d.nodes[2].lower())]
    assert len(drv) == 1, drv
    lines = sp.read_text().splitlines()
    bad = [l for l in lines if not (l.split()[:1] == [drv[0]])]
    assert len(bad) == len(lines) - 1
    dmg = tmp_path / "damaged.spice"
    dmg.write_text("\n".join(bad) + "\n")
    r = _run(tie, dmg, tie["load_ua"], "typ", tmp_path / "run")
    assert not r["ok"] and r["op_trouble"], r
    assert not tie_within(r["drop_mv"], tie["max_drop_mv"]), r


@pytest.mark.parametrize("tie", TIES, ids=IDS)
def test_load_far_past_the_stated_one_fails(tie, extracted, tmp_path):
    sp, _ = extracted["nets"][tie["cell"]]
    r = _run(tie, sp, 20 * tie["load_ua"], "slow", tmp_path / "run")
    assert not tie_within(r["drop_mv"], tie["max_drop_mv"]), r
