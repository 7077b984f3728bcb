"""Tests of the Magic extraction (skald.pex) and the post-layout checks
(skald.postlayout) on a small C-element of the tests' own (tests/cases/pex/tc2.stick,
not a library cell): device and cap counts against its schematic, the 'nokit' error,
the stimulus check of the extracted netlist against the Verilog model of its own
Liberty at typ and slow, and the one-arc re-simulation check (passes on the true
Liberty, flags a copy whose A->Q cell_rise values are halved).

The cell is drawn by the generator from its stick file and extracted once per module;
it is characterized at one slew and three loads (typ and slow) with linear input
ramps (driver=None: the kit-inverter driver is skald.char.driver's, tested in
tests/test_driver.py).  The library cells' own checks run in CI: step views
(every extraction's device count against its schematic, nonzero caps), postlayout
(every logic cell's extraction against its Verilog model at typ and slow) and
consistency (one arc of every logic cell re-simulated against the committed Liberty).
"""
from __future__ import annotations

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from skald import liberty, pex
from skald.char.cells import C_ELEMENT
from skald.char.characterize import Characterizer
from skald.char.corners import CORNERS
from skald.kit import NoKit
from skald.layout import build, new_layout, write_atomic
from skald.postlayout import (LOADS_FF, SLEWS, bilinear, missing_transitions, resim_check,
                              stimulus_checks)
from skald.stick import parse

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pex"
CELL = "tc2"                       # tests/cases/pex/tc2.stick
LOGIC = C_ELEMENT                  # Q = C(A, B), state IQ
# its schematic (the stick's devices): name d g s b model w l
SCHEMATIC = f"""* {CELL}: the C-element of tests/cases/pex/tc2.stick
.subckt {CELL} A B Q VDD VSS
XMPA p1 A VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XMPB Xn B p1 VDD sg13_lv_pmos w=1.5u l=0.13u
XMNA n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMNB Xn B n1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMPK Xn Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMNK Xn Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPI Q Xn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMNI Q Xn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends {CELL}
"""
SLEW_NS, LOADS = [0.02], [1.0, 4.0, 16.0]       # the tests' table: one slew, three loads (fF)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    ly = new_layout()
    c, _ = build(parse(CASES / f"{CELL}.stick"), ly)
    gds = out / f"{CELL}.gds"
    write_atomic(ly, gds, c.cell_index())
    (out / f"{CELL}.spice").write_text(SCHEMATIC)
    return out


@pytest.fixture(scope="module")
def extracted(built, tmp_path_factory):
    wd = tmp_path_factory.mktemp("pex")
    sp = wd / f"{CELL}_pex.spice"
    net = pex.extract(built / f"{CELL}.gds", CELL, sp, run_root=wd / "runs")
    return {"net": net, "spice": sp, "dir": wd}


@pytest.fixture(scope="module")
def ext_libs(extracted):
    wd = extracted["dir"]
    ch = Characterizer(extracted["spice"], CELL, LOGIC, SLEW_NS, LOADS, out_dir=wd / "char", workers=2,
                       driver=None)
    paths = ch.run([CORNERS["typ"], CORNERS["slow"]])
    out = {}
    for c, p in paths.items():
        d = json.loads(Path(p).read_text())
        out[c] = wd / "lib" / f"{CELL}_{d['corner']['lib_name']}.lib"
        out[c].parent.mkdir(parents=True, exist_ok=True)
        out[c].write_text(liberty.write_liberty([d], {CELL: 1.0}, {}))
    return out


def test_extraction_devices_and_caps(extracted, built):
    net = extracted["net"]
    assert len(net.devices) == 8
    assert len(net.devices) == pex.count_schematic_devices(built / f"{CELL}.spice", CELL)
    assert pex.check(net, 8) == [] and pex.check(net, 7) == ["8 devices extracted, expected 7"]
    assert {d.model for d in net.devices} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert len(net.nonzero_caps) > 0
    assert {p.upper() for p in net.ports} >= {"A", "B", "Q", "VDD", "VSS"}
    assert net.node_cap("Q") > 0
    drv = net.driver_gate_nodes()
    assert len(drv) == 1 and net.node_cap(drv[0]) > 0   # the Xn node
    text = extracted["spice"].read_text()
    assert re.search(rf"^\.subckt {CELL} ", text, re.M | re.I)
    assert not list(extracted["spice"].parent.glob(".*.tmp*"))   # atomic write left nothing
    # a netlist without a nonzero cap is flagged
    net.caps = [(n, a, b, 0.0) for n, a, b, _ in net.caps]
    assert pex.check(net, 8) == ["no nonzero parasitic caps extracted"]


def test_nokit(tmp_path, monkeypatch, built):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    gds = built / f"{CELL}.gds"
    out = tmp_path / "x.spice"
    with pytest.raises(NoKit, match="nokit"):
        pex.extract(gds, CELL, out, run_root=tmp_path / "runs")
    assert not out.exists()
    r = subprocess.run([sys.executable, "-m", "skald.pex", str(gds), "--cell", CELL,
                        "-o", str(out), "--run-root", str(tmp_path / "runs")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode != 0 and "nokit" in r.stderr


def test_stimulus_on_extracted(extracted, ext_libs):
    res = stimulus_checks(extracted["spice"], CELL, LOGIC, ext_libs, extracted["dir"] / "stim", 2)
    assert set(res) == {"typ", "slow"}
    for c, r in res.items():
        assert r["ok"], f"{c}: {r['msg']}"


def test_stimulus_against_the_wrong_model_fails(extracted, ext_libs, tmp_path):
    """The extracted C-element against a model that resets on A=1, B=0 (its Liberty's
    statetable row 'H L : - : N' made 'H L : - : L', a deliberate test bug): the step
    where the cell holds its 1 there differs."""
    text = ext_libs["typ"].read_text()
    assert text.count("H L : - : N") == 1
    bad = tmp_path / "wrong.lib"
    bad.write_text(text.replace("H L : - : N", "H L : - : L"))
    res = stimulus_checks(extracted["spice"], CELL, LOGIC, {"typ": bad}, tmp_path / "stim", 1)
    assert not res["typ"]["ok"], res


def test_stimulus_coverage():
    """The coverage check on the committed C-element stimulus (tests/cases/c2_stimulus.txt):
    complete as committed; a dropped step or a double change is found."""
    from skald.char.stimulus import read_stimulus
    _, steps = read_stimulus(ROOT / "tests" / "cases" / "c2_stimulus.txt")
    vecs = [v for _, v in steps]
    assert missing_transitions(LOGIC, vecs) == []
    short = vecs[:-3]
    gaps = missing_transitions(LOGIC, short)
    assert gaps and all("never toggles" in g for g in gaps)
    jump = vecs[:5] + [tuple(1 - b for b in vecs[4])] + vecs[5:]   # both inputs at once
    assert any("changes 2 inputs" in g for g in missing_transitions(LOGIC, jump))


def _halve_a_cell_rise(text: str) -> str:
    """Copy of a Skald Liberty text with the A->Q cell_rise values halved (a deliberate
    test bug)."""
    m = re.search(r'related_pin : "A";', text)
    assert m
    t = re.compile(r"(cell_rise \([^)]*\) \{.*?values \()(.*?)(\);)", re.S)
    mm = t.search(text, m.end())
    assert mm
    halved = re.sub(r"\d+\.?\d*(?:[eE][-+]?\d+)?",
                    lambda x: f"{float(x.group(0)) / 2:.7g}", mm.group(2))
    return text[:mm.start(2)] + halved + text[mm.end(2):]


def test_resim_true_and_damaged(extracted, ext_libs, tmp_path):
    good = ext_libs["typ"]
    r = resim_check(extracted["spice"], good, tmp_path / "good", CELL, LOGIC, driver=None)
    assert r["ok"], r
    assert r["index"] == [0, 2] and r["arc"] == "A->Q"
    assert [f["table"] for f in r["figures"]] == ["cell_rise", "rise_transition"]
    bad = tmp_path / "damaged.lib"
    bad.write_text(_halve_a_cell_rise(good.read_text()))
    lib = liberty.read_liberty(bad)   # still a valid Liberty file
    assert lib.args
    r2 = resim_check(extracted["spice"], bad, tmp_path / "bad", CELL, LOGIC, driver=None)
    assert abs(r2["figures"][0]["lib_ns"] - r["figures"][0]["lib_ns"] / 2) < 1e-6
    assert not r2["figures"][0]["ok"] and r2["figures"][1]["ok"], r2
    assert not r2["ok"], r2


def test_bilinear():
    i1, i2 = [0.0, 1.0], [0.0, 2.0]
    vals = [[0.0, 2.0], [1.0, 3.0]]
    assert bilinear(i1, i2, vals, 0.5, 1.0) == pytest.approx(1.5)
    assert bilinear(i1, i2, vals, 1.0, 2.0) == pytest.approx(3.0)
    assert bilinear(i1, i2, vals, 2.0, 0.0) == pytest.approx(2.0)   # linear extrapolation
    # the post-layout report's table indices are spec.toml's [tables] (read here with tomllib)
    import tomllib
    t = tomllib.loads((ROOT / "spec.toml").read_text())["tables"]
    assert SLEWS == t["slews_ns"] and LOADS_FF == pytest.approx([x * 1000 for x in t["loads_pf"]], rel=1e-12)


# ------------------------------------------------------------------ extraction against schematic
EXT = CASES / "tc2_ext.spice"       # a committed Magic-style extraction of tc2


def _ext(edit=None) -> pex.PexNetlist:
    text = EXT.read_text()
    if edit:
        old, new = edit
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return pex.parse_netlist(text, CELL)


def test_devices_as_the_schematic():
    """skald.pex.device_problems (views holds every extraction to it): the extraction's
    devices against the schematic's, per kind: the count, and each device's W and L.
    The committed extraction of tc2 agrees with its schematic; a device removed, one
    W or one L 5 nm off, a device of another kind, a multiplier, a missing W and an
    empty schematic each fail, named."""
    sch = pex.parse_netlist(SCHEMATIC, CELL)
    assert pex.device_problems(_ext(), sch) == []
    # the order of the lines is not compared, the sizes are
    assert pex.device_problems(pex.parse_netlist(SCHEMATIC, CELL), _ext()) == []
    gone = _ext(("X7 Q a_30_20# VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n", ""))
    assert pex.device_problems(gone, sch) == ["sg13_lv_nmos: 3 extracted, 4 in the schematic"]
    assert pex.device_problems(sch, gone) == ["sg13_lv_nmos: 4 extracted, 3 in the schematic"]
    wide = _ext(("sg13_lv_pmos w=1.12u", "sg13_lv_pmos w=1.125u"))
    assert pex.device_problems(wide, sch) == \
        ["sg13_lv_pmos: W/L 1.12/0.13 um of the schematic extracted as 1.125/0.13 um"]
    narrow = _ext(("sg13_lv_pmos w=1.12u", "sg13_lv_pmos w=1.115u"))
    assert pex.device_problems(narrow, sch) == \
        ["sg13_lv_pmos: W/L 1.12/0.13 um of the schematic extracted as 1.115/0.13 um"]
    longer = _ext(("X4 a_30_20# Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u",
                   "X4 a_30_20# Q VDD VDD sg13_lv_pmos w=0.15u l=0.135u"))
    assert pex.device_problems(longer, sch) == \
        ["sg13_lv_pmos: W/L 0.15/0.13 um of the schematic extracted as 0.15/0.135 um"]
    shorter = _ext(("X4 a_30_20# Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u",
                    "X4 a_30_20# Q VDD VDD sg13_lv_pmos w=0.15u l=0.125u"))
    assert pex.device_problems(shorter, sch) == \
        ["sg13_lv_pmos: W/L 0.15/0.13 um of the schematic extracted as 0.15/0.125 um"]
    other = _ext(("X5 a_30_20# Q VSS VSS sg13_lv_nmos", "X5 a_30_20# Q VSS VSS sg13_hv_nmos"))
    assert pex.device_problems(other, sch) == ["sg13_hv_nmos: 1 extracted, 0 in the schematic",
                                               "sg13_lv_nmos: 3 extracted, 4 in the schematic"]
    # two devices of one kind with their W swapped: same kind and count, same sizes
    swapped = pex.parse_netlist(EXT.read_text().replace("X0 a_10_20# A VDD VDD sg13_lv_pmos w=1.5u",
                                                        "X0 a_10_20# A VDD VDD sg13_lv_pmos w=1.12u")
                                .replace("X6 Q a_30_20# VDD VDD sg13_lv_pmos w=1.12u",
                                         "X6 Q a_30_20# VDD VDD sg13_lv_pmos w=1.5u"), CELL)
    assert pex.device_problems(swapped, sch) == []
    mult = _ext(("sg13_lv_pmos w=1.12u l=0.13u", "sg13_lv_pmos w=1.12u l=0.13u m=2"))
    assert pex.device_problems(mult, sch) == \
        ["devices cannot be compared: device X6 (sg13_lv_pmos) has m=2: the comparison takes one device per line"]
    no_w = _ext(("sg13_lv_pmos w=1.12u l=0.13u", "sg13_lv_pmos l=0.13u"))
    assert pex.device_problems(no_w, sch) == ["devices cannot be compared: device X6 (sg13_lv_pmos) has no w"]
    empty = pex.parse_netlist(f".subckt {CELL} A B Q VDD VSS\n.ends\n", CELL)
    assert pex.device_problems(_ext(), empty) == \
        ["the schematic holds no device: nothing to compare the extraction with"]


def _views_with_fake_extraction(tmp_path, monkeypatch, garble=None):
    """skald.views.build_layout_views on skald_c2_1 alone, its netlists from the
    committed Hdl21 snapshot (hdl/cells.json), its layout drawn, and the Magic
    extraction replaced by the schematic's own devices (with ``garble``: one line's
    text replaced, a deliberate test bug of the stand-in) and a cap."""
    from skald import build as B, cells as D, spice_writer as sw, views as V
    cell = "skald_c2_1"
    monkeypatch.setattr(V.D, "library", lambda: [D.load(cell)])
    monkeypatch.setattr(V.B, "schematics", lambda out: sw.Library.load(ROOT / "hdl" / "cells.json"))

    def extract(gds, c, out, run_root=None):
        text = (Path(gds).parent / f"{c}.spice").read_text().replace(".ends", "C0 Q VSS 1f\n.ends")
        if garble:
            assert text.count(garble[0]) == 1, garble
            text = text.replace(*garble)
        Path(out).write_text(text)
        return pex.parse_netlist(text, c)
    monkeypatch.setattr(V, "extract", extract)
    lines = []
    return V.build_layout_views(tmp_path / "views", log=lines.append), lines


def test_views_hold_the_extraction_to_the_schematic(tmp_path, monkeypatch):
    """The views build fails on an extraction whose devices are not its schematic's:
    one device less, or one W 5 nm off; the same cell with the schematic's devices
    builds, its line saying so."""
    r, lines = _views_with_fake_extraction(tmp_path / "good", monkeypatch)
    assert r["built"]["pex"] == ["skald_c2_1"]
    assert "devices as the schematic" in lines[0], lines
    with pytest.raises(pex.PexError, match=r"skald_c2_1: sg13_lv_nmos: 3 extracted, 4 in the schematic"):
        _views_with_fake_extraction(tmp_path / "gone", monkeypatch,
                                    ("XMNI Q xn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 "
                                     "ad=0.2516p as=0.2516p pd=2.16u ps=2.16u m=1\n", ""))
    with pytest.raises(pex.PexError, match=r"skald_c2_1: sg13_lv_pmos: W/L 1.12/0.13 um of the schematic "
                                           r"extracted as 1.125/0.13 um"):
        _views_with_fake_extraction(tmp_path / "wide", monkeypatch,
                                    ("XMPI Q xn VDD VDD sg13_lv_pmos w=1.12u", "XMPI Q xn VDD VDD sg13_lv_pmos w=1.125u"))
    # a build whose extraction stands as before is held to the schematic again
    views = tmp_path / "good" / "views" / "cells" / "skald_c2_1"
    net = views / "skald_c2_1_pex.spice"
    net.write_text(net.read_text().replace("w=0.74u", "w=0.7u", 1))
    from skald import views as V
    probs = V.extraction_against_schematic(views, "skald_c2_1")
    assert probs == ["sg13_lv_nmos: W/L 0.74/0.13 um of the schematic extracted as 0.7/0.13 um"], probs
    net.unlink()
    assert "cannot be read" in V.extraction_against_schematic(views, "skald_c2_1")[0]
