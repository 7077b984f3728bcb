"""Logic stimulus files and their use in ngspice.

File format (tests/cases/c2_stimulus.txt): '#' starts a comment; the first
other line is a header ``time_ns PIN PIN ...``; each later line is
``time value value ...`` with times in ns, increasing, values 0/1 holding from
that time on.

Sampling rule (shared by the Icarus and the ngspice side): the output is
sampled once per step, at 80 % of the way from that step's time to the next
one; the last step is sampled 80 % of the previous step's length after it.

ngspice side: each input change becomes a linear ramp (0-100 % in
``edge_ns``) starting at the step time; Q is read at the sample times and
classed 1 above 80 % of VDD, 0 below 20 %, x in between.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .corners import CORNERS, Corner
from .netlist import map_ports, subckt_ports
from .spice import run_ngspice

SAMPLE_FRACTION = 0.8


def read_stimulus(path) -> tuple[list[str], list[tuple[float, tuple[int, ...]]]]:
    pins: list[str] | None = None
    steps = []
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        if pins is None:
            if line[0].lower() != "time_ns":
                raise ValueError(f"{path}:{n}: header must start with time_ns")
            pins = line[1:]
            continue
        if len(line) != len(pins) + 1:
            raise ValueError(f"{path}:{n}: expected {len(pins) + 1} columns")
        t = float(line[0])
        vals = tuple(int(v) for v in line[1:])
        if any(v not in (0, 1) for v in vals):
            raise ValueError(f"{path}:{n}: values must be 0 or 1")
        if steps and t <= steps[-1][0]:
            raise ValueError(f"{path}:{n}: times must increase")
        steps.append((t, vals))
    if not pins or not steps:
        raise ValueError(f"{path}: empty stimulus")
    return pins, steps


def sample_times(steps) -> list[float]:
    ts = [t for t, _ in steps]
    out = []
    for i, t in enumerate(ts):
        if i + 1 < len(ts):
            out.append(t + SAMPLE_FRACTION * (ts[i + 1] - t))
        else:
            prev = ts[i] - ts[i - 1] if i else 1.0
            out.append(t + SAMPLE_FRACTION * prev)
    return out


def stimulus_to_pwl(pins, steps, vdd: float, edge_ns: float = 0.05) -> dict[str, str]:
    """PWL source text per input pin."""
    out = {}
    for i, pin in enumerate(pins):
        pts = [(0.0, steps[0][1][i] * vdd)]
        for k in range(1, len(steps)):
            a, b = steps[k - 1][1][i], steps[k][1][i]
            if a != b:
                t = steps[k][0]
                pts += [(t, a * vdd), (t + edge_ns, b * vdd)]
        out[pin] = "PWL(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in pts) + ")"
    return out


def logic_level(v: float, vdd: float) -> str:
    if v >= 0.8 * vdd:
        return "1"
    if v <= 0.2 * vdd:
        return "0"
    return "x"


def spice_sequence(netlist, cell: str, stim_path, corner: Corner | str, run_dir,
                   output="Q", load_ff: float = 8.0, edge_ns: float = 0.05,
                   power: str = "VDD", ground: str = "VSS") -> list[tuple[float, str]]:
    """Run the stimulus on ``cell`` from ``netlist`` in ngspice; (time, level) per step.
    ``output`` is one pin or a list of pins (each loaded alike; their levels side by
    side, as icarus_sequence gives them)."""
    if isinstance(corner, str):
        corner = CORNERS[corner]
    outs = [output] if isinstance(output, str) else list(output)
    pins, steps = read_stimulus(stim_path)
    ts = sample_times(steps)
    vdd = corner.voltage
    netlist = Path(netlist)
    ports = subckt_ports(netlist, cell)
    sig = {p: f"in_{p.lower()}" for p in pins}
    onode = {o: ("out" if j == 0 else f"out{j}") for j, o in enumerate(outs)}
    sig.update(onode)
    nodes = map_ports(ports, sig, power, ground)
    lines = [f"* stimulus check {cell} corner {corner.name}",
             f".lib cornerMOSlv.lib {corner.section}",
             f".include {netlist.resolve()}",
             f".temp {corner.temperature:g}",
             f"VVDD vdd 0 {vdd:g}", "VVSS vss 0 0"]
    for pin, pwl in stimulus_to_pwl(pins, steps, vdd, edge_ns).items():
        lines.append(f"V{pin} in_{pin.lower()} 0 {pwl}")
    lines.append(f"X0 {' '.join(nodes)} {cell}")
    for j, o in enumerate(outs):
        lines.append(f"CL{'' if j == 0 else j} {onode[o]} 0 {load_ff:g}f")
    lines.append(f".tran 1p {ts[-1] + 0.1:.6g}n 0 10p")
    for k, t in enumerate(ts):
        for j, o in enumerate(outs):
            lines.append(f".meas tran q{k}{'' if j == 0 else f'_{j}'} FIND v({onode[o]}) AT={t:.6g}n")
    lines.append(".end")
    res = run_ngspice(Path(run_dir), "\n".join(lines) + "\n", name="stim")
    out = []
    for k, t in enumerate(ts):
        level = ""
        for j in range(len(outs)):
            name = f"q{k}" if j == 0 else f"q{k}_{j}"
            v = res["meas"].get(name)
            if v is None:
                raise RuntimeError(f"no sample {k} ({name}: {res.get('failed', {}).get(name, 'no value')}) "
                                   f"in {res['log']}")
            level += logic_level(v, vdd)
        out.append((round(t, 6), level))
    return out


def compare_sequences(expected, got) -> tuple[bool, str]:
    """(pass, message); the message names the first mismatch."""
    if len(expected) != len(got):
        return False, f"length {len(got)} vs expected {len(expected)}"
    for k, ((te, qe), (tg, qg)) in enumerate(zip(expected, got)):
        if abs(te - tg) > 1e-6:
            return False, f"step {k}: sample time {tg} vs {te}"
        if str(qe) != str(qg):
            return False, f"step {k} at {te} ns: Q={qg}, expected {qe}"
    return True, f"all {len(expected)} steps match"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m skald.char.stimulus",
                                 description="check a netlist against the Verilog model")
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--model", required=True, help="Verilog model file (skald.verilog_model)")
    ap.add_argument("--stimulus", required=True)
    ap.add_argument("--corner", default="typ", choices=sorted(CORNERS))
    ap.add_argument("--output", default="Q")
    ap.add_argument("--run-dir", default="build/stimcheck")
    ap.add_argument("--load-ff", type=float, default=8.0)
    a = ap.parse_args(argv)
    from skald.verilog_model import icarus_sequence
    rd = Path(a.run_dir) / a.cell / a.corner
    exp = icarus_sequence(a.model, a.cell, a.stimulus, rd / "icarus", output=a.output)
    got = spice_sequence(a.netlist, a.cell, a.stimulus, a.corner, rd / "ngspice",
                         output=a.output, load_ff=a.load_ff)
    ok, msg = compare_sequences(exp, got)
    print(("PASS: " if ok else "FAIL: ") + msg)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
