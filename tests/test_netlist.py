"""Schematic netlists of the Skald cells (hdl/, skald/spice_writer.py).

Runs under the system python3.  The writers are tested on a cell made up here: the
JSON snapshot round trip renders the same CDL and SPICE, and hdl/netlist.py's
writer_problems (run by its --check in CI's step hdl, on every cell: the fallback's
netlists against those written from Hdl21, Hdl21's own netlister against the walked
description) finds each disagreement.  Whether the library's schematics behave as
their logic is CI's: step postlayout simulates every logic cell's extraction against
its Verilog model (a dual-rail cell along its four-phase walk) and step lvs holds the
layout to the schematic.
"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from skald import spice_writer as sw  # noqa: E402

VENV_PY = ROOT / ".venv-hdl" / "bin" / "python"
NETLIST = ROOT / "hdl" / "netlist.py"
CELLS_JSON = ROOT / "hdl" / "cells.json"

# skald_c2_1 as specified: name -> (d, g, s, b, model, w, l)
C2_EXPECTED = {
    "MPA": ("p1", "A", "VDD", "VDD", "sg13_lv_pmos", "1.5", "0.13"),
    "MPB": ("xn", "B", "p1", "VDD", "sg13_lv_pmos", "1.5", "0.13"),
    "MNA": ("n1", "A", "VSS", "VSS", "sg13_lv_nmos", "0.74", "0.13"),
    "MNB": ("xn", "B", "n1", "VSS", "sg13_lv_nmos", "0.74", "0.13"),
    "MPI": ("Q", "xn", "VDD", "VDD", "sg13_lv_pmos", "1.12", "0.13"),
    "MNI": ("Q", "xn", "VSS", "VSS", "sg13_lv_nmos", "0.74", "0.13"),
    "MPK": ("xn", "Q", "VDD", "VDD", "sg13_lv_pmos", "0.15", "0.13"),
    "MNK": ("xn", "Q", "VSS", "VSS", "sg13_lv_nmos", "0.15", "0.13"),
}

def run(py, *args, **kw):
    return subprocess.run([str(py), *map(str, args)], cwd=ROOT, capture_output=True, text=True, **kw)


def fallback(*args):
    return run(sys.executable, "-m", "skald.spice_writer", *args)


def parse_devices(text, prefix):
    """{name: (d, g, s, b, model, {param: value})} of lines starting with prefix."""
    out = {}
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        tok = line.split()
        params = dict(t.split("=", 1) for t in tok[6:])
        out[tok[0]] = (*tok[1:6], params)
    return out


@pytest.fixture(scope="module")
def lib():
    return sw.Library.load(CELLS_JSON)


# -- the CDL --------------------------------------------------------------------
def test_c2_cdl_has_eight_m_lines(lib):
    cdl = sw.render(lib.get("skald_c2_1"), "cdl")
    assert ".SUBCKT skald_c2_1 A B Q VDD VSS" in cdl.splitlines()
    body = [l for l in cdl.splitlines() if l and not l.startswith("*") and not l.startswith(".")]
    assert len(body) == 8 and all(l.startswith("M") for l in body), body
    devs = parse_devices(cdl, "M")
    assert set(devs) == set(C2_EXPECTED)
    for name, (d, g, s, b, model, w, l) in C2_EXPECTED.items():
        dd, gg, ss, bb, mm, prm = devs[name]
        assert (dd, gg, ss, bb, mm) == (d, g, s, b, model), name
        assert prm == {"w": w + "u", "l": l + "u", "ng": "1", "m": "1"}, name


def test_c2_spice_uses_x_lines(lib):
    sp = sw.render(lib.get("skald_c2_1"), "spice")
    devs = parse_devices(sp, "X")
    assert len(devs) == 8
    for name, (d, g, s, b, model, w, l) in C2_EXPECTED.items():
        dd, gg, ss, bb, mm, prm = devs["X" + name]
        assert (dd, gg, ss, bb, mm) == (d, g, s, b, model)
        assert prm["w"] == w + "u" and prm["l"] == l + "u"


def test_fill_has_no_devices(lib):
    cdl = sw.render(lib.get("skald_fill_1"), "cdl")
    assert ".SUBCKT skald_fill_1 VDD VSS" in cdl
    assert not parse_devices(cdl, "M")


# -- the writers, on a made-up cell -------------------------------------------------
def _netlist_py():
    """hdl/netlist.py as a module (no Hdl21 needed to import it)."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("hdl_netlist", NETLIST)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _made_up(w_n="0.74") -> "sw.Cell":
    from decimal import Decimal
    return sw.Cell("mk_inv", [sw.Port("A", "input"), sw.Port("Y", "output"), sw.Port("VDD"), sw.Port("VSS")],
                   [], [sw.Mos("MP1", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", Decimal("1.12"), Decimal("0.13")),
                        sw.Mos("MN1", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", Decimal(w_n), Decimal("0.13"))])


# Hdl21's own netlister's output for the made-up cell (its format: h.netlist, spice)
NATIVE = """* Anonymous `circuit.Package`
.SUBCKT mk_inv
+ A Y VDD VSS
xMP1
+ Y A VDD VDD
+ sg13_lv_pmos
+ w='1.12u' l='0.13u' ng='1' m='1'

xMN1
+ Y A VSS VSS
+ sg13_lv_nmos
+ w='0.74u' l='0.13u' ng='1' m='1'

.ENDS
"""


def test_snapshot_round_trip_renders_alike():
    lib = sw.Library([_made_up()])
    back = sw.Library.from_json_text(lib.to_json_text())
    for fmt in sw.FORMATS:
        assert sw.render(back.get("mk_inv"), fmt) == sw.render(lib.get("mk_inv"), fmt)


def test_writer_problems_finds_each_disagreement():
    nl = _netlist_py()
    lib = sw.Library([_made_up()])
    assert nl.native_devices(NATIVE) == {"MP1": ("Y", "A", "VDD", "VDD", "sg13_lv_pmos", "1.12u", "0.13u"),
                                         "MN1": ("Y", "A", "VSS", "VSS", "sg13_lv_nmos", "0.74u", "0.13u")}
    assert nl.writer_problems(lib, lib, native=lambda c: NATIVE) == []
    # Hdl21's netlister with another width (a deliberate test bug)
    wide = NATIVE.replace("w='0.74u'", "w='0.75u'")
    probs = nl.writer_problems(lib, lib, native=lambda c: wide)
    assert len(probs) == 1 and probs[0].startswith("mk_inv: Hdl21's own netlister"), probs
    # a snapshot with another width: both of the fallback's netlists differ
    snap = sw.Library([_made_up(w_n="0.75")])
    assert nl.writer_problems(lib, snap, native=lambda c: NATIVE) == [
        f"mk_inv: the fallback's {f} differs from the one written from Hdl21" for f in sw.FORMATS]
    assert nl.writer_problems(lib, sw.Library([]), native=lambda c: NATIVE) == ["mk_inv: not in the snapshot"]


# -- errors ---------------------------------------------------------------------
def _check_unknown(r, out):
    assert r.returncode == 2
    assert "nope" in r.stderr and "skald_c2_1" in r.stderr and "skald_fill_1" in r.stderr
    assert not out.exists()
    assert not list(out.parent.glob("*.tmp"))


def test_unknown_cell_fallback(tmp_path):
    out = tmp_path / "x.cdl"
    _check_unknown(fallback("--cell", "nope", "-o", out), out)


def test_unknown_cell_netlist_py(tmp_path):
    # works with or without .venv-hdl (system python falls back to cells.json)
    py = VENV_PY if VENV_PY.exists() else sys.executable
    out = tmp_path / "x.cdl"
    _check_unknown(run(py, NETLIST, "--cell", "nope", "-o", out), out)


def test_unknown_cell_api(lib):
    with pytest.raises(sw.UnknownCellError) as e:
        lib.get("nope")
    assert "skald_c2_1" in str(e.value)


def test_atomic_write_keeps_old_file_on_error(tmp_path, monkeypatch):
    out = tmp_path / "a.cdl"
    out.write_text("old\n")

    def boom(*a, **k):
        raise OSError("disk full")

    monkeypatch.setattr(sw.os, "fsync", boom)
    with pytest.raises(OSError):
        sw.write_atomic(out, "new\n")
    assert out.read_text() == "old\n"
    assert [p.name for p in tmp_path.iterdir()] == ["a.cdl"]


# -- skald_san2_1: the dual-rail AND, as specified ------------------------------------
SAN2_PORTS = "A0 A1 B0 B1 Z0 Z1 VDD VSS"
# the left half as specified (device -> d g s, model, w), with the programming of the AND
# (G1 = C00, G2 = C01, G3 = G4 = VSS); the right half is its mirror image
SAN2_LEFT = [
    ("p00", "A0", "VDD", "p", "1.5"), ("x00", "B0", "p00", "p", "1.5"),
    ("n00", "A0", "VSS", "n", "0.74"), ("x00", "B0", "n00", "n", "0.74"),
    ("x00", "C00", "VDD", "p", "0.15"), ("x00", "C00", "VSS", "n", "0.15"),
    ("C00", "x00", "VDD", "p", "1.12"), ("C00", "x00", "VSS", "n", "0.74"),
    ("p01", "A0", "VDD", "p", "1.5"), ("x01", "B1", "p01", "p", "1.5"),
    ("n01", "A0", "VSS", "n", "0.74"), ("x01", "B1", "n01", "n", "0.74"),
    ("x01", "C01", "VDD", "p", "0.15"), ("x01", "C01", "VSS", "n", "0.15"),
    ("C01", "x01", "VDD", "p", "1.12"), ("C01", "x01", "VSS", "n", "0.74"),
    # each NOR2: two series PMOS stacks in opposite order (G1 at the VDD end of one and at
    # the output end of the other), four parallel NMOS
    ("m0a", "C00", "VDD", "p", "0.3"), ("P0L", "C01", "m0a", "p", "0.3"),
    ("P0L", "C00", "m0b", "p", "0.3"), ("m0b", "C01", "VDD", "p", "0.3"),
    ("P0L", "C00", "VSS", "n", "0.3"), ("P0L", "C01", "VSS", "n", "0.3"),
    ("P0L", "C00", "VSS", "n", "0.3"), ("P0L", "C01", "VSS", "n", "0.3"),
    ("m1a", "VSS", "VDD", "p", "0.3"), ("P1L", "VSS", "m1a", "p", "0.3"),
    ("P1L", "VSS", "m1b", "p", "0.3"), ("m1b", "VSS", "VDD", "p", "0.3"),
    ("P1L", "VSS", "VSS", "n", "0.3"), ("P1L", "VSS", "VSS", "n", "0.3"),
    ("P1L", "VSS", "VSS", "n", "0.3"), ("P1L", "VSS", "VSS", "n", "0.3"),
    ("Z0", "P0L", "VDD", "p", "0.56"), ("Z0", "P0R", "VDD", "p", "0.56"),
    ("Z0", "P0L", "VDD", "p", "0.56"), ("Z0", "P0R", "VDD", "p", "0.56"),
    ("Z0", "P0L", "nz0a", "n", "0.5"), ("nz0a", "P0R", "VSS", "n", "0.5"),
    ("nz0b", "P0L", "VSS", "n", "0.5"), ("Z0", "P0R", "nz0b", "n", "0.5"),
]
SAN2_RENAME = {"A0": "A1", "B0": "B1", "B1": "B0", "C00": "C11", "C01": "C10", "x00": "x11",
               "x01": "x10", "p00": "p11", "n00": "n11", "p01": "p10", "n01": "n10", "P0L": "P1R",
               "P1L": "P0R", "P0R": "P1L", "Z0": "Z1", "nz0a": "nz1a", "nz0b": "nz1b"}
# the right half's programming: G1' = C11, G2' = VSS, G3' = VSS, G4' = C10
SAN2_RIGHT_NOR = [
    ("m1rb", "C11", "VDD", "p", "0.3"), ("P1R", "VSS", "m1rb", "p", "0.3"),
    ("P1R", "C11", "m1ra", "p", "0.3"), ("m1ra", "VSS", "VDD", "p", "0.3"),
    ("P1R", "C11", "VSS", "n", "0.3"), ("P1R", "VSS", "VSS", "n", "0.3"),
    ("P1R", "C11", "VSS", "n", "0.3"), ("P1R", "VSS", "VSS", "n", "0.3"),
    ("m0rb", "VSS", "VDD", "p", "0.3"), ("P0R", "C10", "m0rb", "p", "0.3"),
    ("P0R", "VSS", "m0ra", "p", "0.3"), ("m0ra", "C10", "VDD", "p", "0.3"),
    ("P0R", "VSS", "VSS", "n", "0.3"), ("P0R", "C10", "VSS", "n", "0.3"),
    ("P0R", "VSS", "VSS", "n", "0.3"), ("P0R", "C10", "VSS", "n", "0.3"),
]


def _san2_devices(lib):
    cdl = sw.render(lib.get("skald_san2_1"), "cdl")
    assert f".SUBCKT skald_san2_1 {SAN2_PORTS}" in cdl.splitlines()
    out = []
    for name, (d, g, s, b, model, prm) in parse_devices(cdl, "M").items():
        kind = model[-4]
        assert b == ("VDD" if kind == "p" else "VSS") and prm["l"] == "0.13u", name
        out.append((d, g, s, kind, prm["w"][:-1]))
    return out


def test_san2_schematic_is_the_specified_mirror(lib):
    devs = _san2_devices(lib)
    assert len(devs) == 80
    right = [tuple(SAN2_RENAME.get(n, n) for n in x[:3]) + x[3:] for x in SAN2_LEFT
             if not {x[0], x[2]} & {"m0a", "m0b", "m1a", "m1b", "P0L", "P1L"}] + SAN2_RIGHT_NOR
    assert len(SAN2_LEFT) == len(right) == 40
    assert sorted(devs) == sorted(SAN2_LEFT + right)
