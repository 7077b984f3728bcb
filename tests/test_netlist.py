"""Schematic netlists of the Skald cells (hdl/, skald/spice_writer.py).

Runs under the system python3.  Tests that need .venv-hdl (Hdl21), ngspice or
the IHP kit fail when those are absent (the kit case says nokit).
"""

import os
import re
import shutil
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

def _require_venv():
    assert VENV_PY.exists(), f"{VENV_PY} missing: run 'make venv' (bash hdl/setup_venv.sh)"


needs_venv = pytest.mark.usefixtures("venv_present")


@pytest.fixture
def venv_present():
    _require_venv()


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


# -- fallback == venv -------------------------------------------------------------
@needs_venv
def test_cells_json_is_current():
    r = run(VENV_PY, NETLIST, "--check")
    assert r.returncode == 0, r.stderr


@needs_venv
@pytest.mark.parametrize("fmt", ["cdl", "spice"])
@pytest.mark.parametrize("cell", ["skald_c2_1", "skald_fill_1"])
def test_fallback_equals_venv(cell, fmt):
    a = run(VENV_PY, NETLIST, "--cell", cell, "--fmt", fmt)
    b = fallback("--cell", cell, "--fmt", fmt)
    assert a.returncode == 0 and b.returncode == 0, a.stderr + b.stderr
    assert "note:" not in a.stderr  # really came from Hdl21, not the snapshot
    assert a.stdout == b.stdout


@needs_venv
def test_hdl21_native_netlist_same_connectivity(lib):
    """h.netlist's own X-lines agree with ours on devices, pins and sizes."""
    r = run(VENV_PY, NETLIST, "--cell", "skald_c2_1", "--fmt", "hdl21")
    assert r.returncode == 0, r.stderr
    # join "+ " continuation lines
    flat = re.sub(r"\n\+", " ", r.stdout)
    native = {}
    for line in flat.splitlines():
        tok = line.split()
        if tok and tok[0].lower().startswith("xm"):
            prm = dict(t.replace("'", "").split("=", 1) for t in tok[6:])
            native[tok[0][1:]] = (*tok[1:6], prm["w"], prm["l"])
    assert native == {k: (d, g, s, b, m, w + "u", l + "u") for k, (d, g, s, b, m, w, l) in C2_EXPECTED.items()}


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


# -- ngspice: skald_c2_1 behaves as a C-element (typical, 1.2 V, 25 C) ---------------
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

BENCH = """* skald_c2_1 C-element bench
.lib cornerMOSlv.lib mos_tt
.include c2.spice
.temp 25
VDD vdd 0 1.2
VSS vss 0 0
* A B per 2 ns slot: 00 10 11 01 00 01 11 10
VA a 0 PWL(0 0 2n 0 2.05n 1.2 6n 1.2 6.05n 0 12n 0 12.05n 1.2)
VB b 0 PWL(0 0 4n 0 4.05n 1.2 8n 1.2 8.05n 0 10n 0 10.05n 1.2 14n 1.2 14.05n 0)
X1 a b q vdd vss skald_c2_1
CL q 0 5f
.tran 5p 16n
.control
run
{meas}
.endc
.end
"""
# value of Q expected at the end of each slot: set on 11, reset on 00, else hold
C2_EXPECT_Q = [0, 0, 1, 1, 0, 0, 1, 1]


def test_c2_simulates_as_c_element(lib, tmp_path):
    assert SPICEINIT.exists(), f"nokit: {SPICEINIT} not found (PDK_ROOT)"
    assert shutil.which("ngspice"), "ngspice not on PATH"
    (tmp_path / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    (tmp_path / "c2.spice").write_text(sw.render(lib.get("skald_c2_1"), "spice"))
    meas = "\n".join(f"meas tran q{i} find v(q) at={2 * i + 1.8}n" for i in range(8))
    (tmp_path / "tb.cir").write_text(BENCH.format(meas=meas))
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "tb.cir"], cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120)
    log = r.stdout + r.stderr
    got = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^q(\d)\s*=\s*(\S+)", log, re.M)}
    assert len(got) == 8, log[-3000:]
    for i, want in enumerate(C2_EXPECT_Q):
        v = got[i]
        assert (v > 1.1) if want else (v < 0.1), f"slot {i}: Q={v} V, want {want}\n{log[-2000:]}"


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


SAN2_BENCH = """* skald_san2_1 four-phase bench
.lib cornerMOSlv.lib mos_tt
.include san2.spice
.temp 25
VDD vdd 0 1.2
VSS vss 0 0
{sources}
X1 a0 a1 b0 b1 z0 z1 vdd vss skald_san2_1
CL0 z0 0 5f
CL1 z1 0 5f
.tran 5p {tstop}n
.control
run
{meas}
.endc
.end
"""


def _san2_and(outs, vec):
    """The AND's output rails (Z0, Z1) after input rails (A0, A1, B0, B1), from its truth
    table and the four-phase protocol."""
    a0, a1, b0, b1 = vec
    if not any(vec):
        return (0, 0)
    if (a0 or a1) and (b0 or b1):
        return (0, 1) if (a1 and b1) else (1, 0)
    return outs


def test_san2_simulates_as_dual_rail_and(lib, tmp_path):
    """Every code, arriving in both orders and returning in both orders (16 four-phase
    sequences, 1 ns a step, 50 ps edges, typ): the output rails after each step."""
    assert SPICEINIT.exists(), f"nokit: {SPICEINIT} not found (PDK_ROOT)"
    assert shutil.which("ngspice"), "ngspice not on PATH"
    from itertools import permutations, product
    rails = {"A": (0, 1), "B": (2, 3)}
    steps = [(0, 0, 0, 0)]
    for order in permutations("AB"):
        for a, b in product((0, 1), repeat=2):
            code = {"A": a, "B": b}
            for back in permutations("AB"):
                v = [0, 0, 0, 0]
                for p in order:
                    v[rails[p][code[p]]] = 1
                    steps.append(tuple(v))
                for p in back:
                    v[rails[p][code[p]]] = 0
                    steps.append(tuple(v))
    assert len(steps) == 1 + 16 * 4
    srcs = []
    for i, name in enumerate(("a0", "a1", "b0", "b1")):
        pts = [(0.0, steps[0][i])]
        for k in range(1, len(steps)):
            if steps[k][i] != steps[k - 1][i]:
                pts += [(float(k), steps[k - 1][i]), (k + 0.05, steps[k][i])]
        srcs.append(f"V{name} {name} 0 PWL(" + " ".join(f"{t:g}n {1.2 * v:g}" for t, v in pts) + ")")
    meas = "\n".join(f"meas tran z{r}_{k} find v(z{r}) at={k + 0.9:g}n" for k in range(len(steps))
                     for r in (0, 1))
    (tmp_path / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    (tmp_path / "san2.spice").write_text(sw.render(lib.get("skald_san2_1"), "spice"))
    (tmp_path / "tb.cir").write_text(SAN2_BENCH.format(sources="\n".join(srcs), meas=meas,
                                                       tstop=len(steps) + 1))
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "tb.cir"], cwd=tmp_path, env=env, capture_output=True, text=True,
                       timeout=300)
    log = r.stdout + r.stderr
    got = {(int(m.group(1)), int(m.group(2))): float(m.group(3))
           for m in re.finditer(r"^z([01])_(\d+)\s*=\s*(\S+)", log, re.M)}
    assert len(got) == 2 * len(steps), log[-3000:]
    outs = (0, 0)
    for k, vec in enumerate(steps):
        outs = _san2_and(outs, vec)
        for r in (0, 1):
            v = got[(r, k)]
            assert (v > 1.1) if outs[r] else (v < 0.1), f"step {k} inputs {vec}: Z{r}={v} V, want {outs[r]}"
