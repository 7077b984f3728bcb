"""Runs CI makes once and shares between steps (skald.fo4's FO4 chains, skald.lvs's kit
LVS verdicts, $SKALD_FO4_CACHE and $SKALD_LVS_CACHE): the same inputs read the first
run back, other bytes run again, and without the folder every call runs.  The tools
are replaced by stand-ins that count their calls (nothing here simulates or runs LVS)."""
from __future__ import annotations

import threading
from pathlib import Path

import pytest

from skald import fo4 as F
from skald import lvs as L
from skald.char.corners import CORNERS
from skald.kit import NoKit, pdk_root

NETLIST = """* a made-up inverter for the deck writer
.subckt inv A Y VDD VSS
M1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
M2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
"""


@pytest.fixture
def kit():
    try:
        pdk_root()
    except NoKit as e:
        pytest.fail(f"the FO4 chain needs the kit (its model library): {e}")


def _fake_measure(calls):
    def measure(deck, meta, netlist, subckt, inp, out, corner, run_dir):
        calls.append((Path(netlist).read_text(), corner.name))
        return {"rise_ps": 10.0 + len(calls), "fall_ps": 12.0, "fo4_ps": 11.0, "run_dir": str(run_dir),
                "netlist": str(netlist), "subckt": subckt, "inp": inp, "out": out, "corner": corner.name}
    return measure


def test_fo4_chain_simulated_once_per_run(kit, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(F, "_measure", _fake_measure(calls))
    net = tmp_path / "inv.spice"
    net.write_text(NETLIST)
    monkeypatch.setenv(F.CACHE_ENV, str(tmp_path / "shared"))
    a = F.fo4_delay(net, "inv", "A", "Y", CORNERS["typ"], tmp_path / "step_a")
    b = F.fo4_delay(net, "inv", "A", "Y", CORNERS["typ"], tmp_path / "step_b")
    assert len(calls) == 1 and a == b and b["run_dir"] == str(tmp_path / "step_a")
    F.fo4_delay(net, "inv", "A", "Y", CORNERS["slow"], tmp_path / "step_c")      # another deck
    assert len(calls) == 2
    net.write_text(NETLIST.replace("w=0.74u", "w=0.84u"))                        # other bytes
    c = F.fo4_delay(net, "inv", "A", "Y", CORNERS["typ"], tmp_path / "step_d")
    assert len(calls) == 3 and c["rise_ps"] != a["rise_ps"]


def test_fo4_without_the_folder_always_simulates(kit, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(F, "_measure", _fake_measure(calls))
    monkeypatch.delenv(F.CACHE_ENV, raising=False)
    net = tmp_path / "inv.spice"
    net.write_text(NETLIST)
    for k in range(2):
        F.fo4_delay(net, "inv", "A", "Y", CORNERS["typ"], tmp_path / f"r{k}")
    assert len(calls) == 2


def test_fo4_same_chain_at_once_waits_for_the_first(kit, tmp_path, monkeypatch):
    """Two steps asking for the same chain at the same time: one simulates, the other
    waits for it and reads its figures."""
    calls, gate = [], threading.Event()
    inner = _fake_measure(calls)

    def slow(*a):
        gate.wait(5)
        return inner(*a)
    monkeypatch.setattr(F, "_measure", slow)
    monkeypatch.setenv(F.CACHE_ENV, str(tmp_path / "shared"))
    net = tmp_path / "inv.spice"
    net.write_text(NETLIST)
    got = []
    ts = [threading.Thread(target=lambda k=k: got.append(
        F.fo4_delay(net, "inv", "A", "Y", CORNERS["typ"], tmp_path / f"t{k}"))) for k in range(2)]
    for t in ts:
        t.start()
    gate.set()
    for t in ts:
        t.join()
    assert len(calls) == 1 and got[0] == got[1]


def _fake_lvs(calls, ok=True):
    def run(script, gds, netlist, top, run_dir, extra):
        calls.append((top, Path(gds).read_bytes()))
        return L.LvsResult(top, run_dir, ok, "" if ok else "netlists don't match")
    return run


def _files(tmp_path, layout=b"layout bytes", netlist="netlist text"):
    g, n = tmp_path / "c.gds", tmp_path / "c.cdl"
    g.write_bytes(layout)
    n.write_text(netlist)
    return g, n


def test_lvs_run_once_per_run(kit, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(L, "_run_lvs", _fake_lvs(calls, ok=False))
    monkeypatch.setenv(L.CACHE_ENV, str(tmp_path / "shared"))
    g, n = _files(tmp_path)
    a = L.run_lvs(g, n, "c", tmp_path / "step_a")
    b = L.run_lvs(g, n, "c", tmp_path / "step_b")
    assert len(calls) == 1
    assert (b.ok, b.detail, b.run_dir) == (a.ok, a.detail, a.run_dir) and not b.ok
    L.run_lvs(g, n, "other_top", tmp_path / "step_c")                   # another top cell
    assert len(calls) == 2
    g.write_bytes(b"layout bytes, one label swapped")                  # other layout bytes
    L.run_lvs(g, n, "c", tmp_path / "step_d")
    n.write_text("netlist text, one port swapped")                     # other netlist bytes
    L.run_lvs(g, n, "c", tmp_path / "step_e")
    assert len(calls) == 4


def test_lvs_without_the_folder_always_runs(kit, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(L, "_run_lvs", _fake_lvs(calls))
    monkeypatch.delenv(L.CACHE_ENV, raising=False)
    g, n = _files(tmp_path)
    for k in range(2):
        assert L.run_lvs(g, n, "c", tmp_path / f"r{k}").ok
    assert len(calls) == 2


def test_lvs_refuses_the_port_mismatch_switch_before_any_run(kit, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(L, "_run_lvs", _fake_lvs(calls))
    monkeypatch.setenv(L.CACHE_ENV, str(tmp_path / "shared"))
    g, n = _files(tmp_path)
    with pytest.raises(ValueError, match="ignore_top_ports_mismatch"):
        L.run_lvs(g, n, "c", tmp_path / "r", extra=["--ignore_top_ports_mismatch"])
    assert calls == []
