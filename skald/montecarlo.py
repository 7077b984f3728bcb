"""Monte Carlo of SecLib's metric: a dual-rail cell beside a WDDL AND of kit cells.

    python3 -m skald.montecarlo --views DIR --out DIR [--cell NAME ...] [--samples 200]
        [--seed 1] [--m 3] [--workers 2] [--chunk 25] [--report FILE.md]

What "Security Evaluation of a Balanced Quasi-Delay Insensitive Library (SecLib)",
section 3.4, Table 1 gives for SecLib's AND and for a WDDL AND: the mean and the
standard deviation over mismatch samples of the relative difference of the charge
drawn from the supply between the events A=0, B:0->1 and A=1, B:0->1.  Compared
with the paper's figures, never gated (PAPER).

Designs, on the bench of skald.balance (the cell on its own supply, each input rail
driven and each output rail loaded by kit inverters of multiplicity M, --m, default
3; typ; the window WINDOW_NS from B's edge; outputs checked settled):

* each dual-rail cell named by --cell, extracted (<views>/cells/<cell>/<cell>_pex.spice),
  its events as in skald.balance: the paper's pair (skald.balance.paper_pair), the
  first input pair valid, then the last: spacer -> 1.  Without --cell: every
  dual-rail cell of the definitions whose function is the reference's (two input
  pairs, the same truth table in pair order);
* the reference, a WDDL AND of kit cells (REFERENCE): true rail Z1 = WDDL_TRUE(A1, B1),
  false rail Z0 = WDDL_FALSE(A0, B0), both on the cell's own supply, written as a
  subckt into the run folder (the kit's spice netlist of the standard cells).
  WDDL evaluates with every input leaving the precharge (spacer) at once: its events
  are A and B leaving spacer together, A to 0 or 1 and B to 1, Q from that edge.

Mismatch: the kit's per-device mismatch (section <corner section>_mismatch of
cornerMOSlv.lib: each device's delvto, mobility, W and L drawn on its own) on every
device of the bench, drivers and loads included (a driver of multiplicity M is one
drawn device scaled by M, not M draws).  Sample k has the seed SEED + k: in ngspice,
``setseed`` then ``mc_source`` before the sample, then both of its events run in the
same process one after the other (``alter`` of the input sources keeps the draw), so
the two events see the same draw.  A sample's figures depend on its seed alone, not on
how samples are split between processes (--chunk); --workers processes at a time,
one thread each.  The nominal metric (no mismatch) of each design is run beside.

Statistics: mean and sample standard deviation (n - 1) of the metric over the samples.
The report (montecarlo.md) opens with the run that made it (skald.runinfo).

Exit status: 0 measured, 2 bad input, 1 a run failed, a figure is missing or not a
number, or an output is wrong or unsettled.
"""
from __future__ import annotations

import argparse
import json
import math
import statistics
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import runinfo
from .balance import (CORNER, BadInput, BalanceError, Design, KIT_DRIVER, default_timing, kit_spice,
                      members_of, metric_pct, paper_pair, simulate)
from .char.corners import CORNERS
from .char.netlist import map_ports, subckt_ports
from .char.spice import run_pool
from .dual import Dual

SAMPLES = 200
SEED = 1
M_DEFAULT = 3
CHUNK = 25                   # samples per ngspice process
WDDL_TRUE = "sg13g2_and2_1"  # kit cell of the true rail (AND of the true rails)
WDDL_FALSE = "sg13g2_or2_1"  # kit cell of the false rail (OR of the false rails)
REFERENCE = "wddl_and"
REF_PINS = {"A0": "input", "A1": "input", "B0": "input", "B1": "input", "Z0": "output", "Z1": "output"}
REF_DUAL = {"pairs": {"A": ["A0", "A1"], "B": ["B0", "B1"], "Z": ["Z0", "Z1"]}, "function": {"Z": "A*B"}}
# the paper's Table 1 (mean, standard deviation of the metric, %)
PAPER = {"seclib": (0.01, 0.33), "wddl": (1.63, 0.22)}


# ------------------------------------------------------------------ the designs
def reference_netlist(path: Path) -> Path:
    """Write the WDDL AND of kit cells as a subckt (ports connected by name to the kit's)."""
    kit = kit_spice()
    lines = [f"* WDDL AND of kit cells, written by skald.montecarlo: Z1 = {WDDL_TRUE}(A1, B1), "
             f"Z0 = {WDDL_FALSE}(A0, B0), on the cell's own supply",
             f".subckt {REFERENCE} A0 A1 B0 B1 Z0 Z1 VDD VSS"]
    for name, cell, a, b, z in (("T", WDDL_TRUE, "A1", "B1", "Z1"), ("F", WDDL_FALSE, "A0", "B0", "Z0")):
        try:
            ports = subckt_ports(kit, cell)
            nodes = map_ports(ports, {"A": a, "B": b, "X": z, "VDD": "VDD"}, "VDD", "VSS")
        except ValueError as e:
            raise BadInput(f"kit cell {cell} in {kit}: {e}") from None
        nodes = ["VSS" if n == "vss" else n for n in nodes]
        lines.append(f"X{name} " + " ".join(nodes) + f" {cell}")
    lines.append(".ends")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def reference_design(out: Path) -> Design:
    dual = Dual(REF_PINS, REF_DUAL, REFERENCE)
    net = reference_netlist(Path(out) / f"{REFERENCE}.spice")
    return Design(REFERENCE, "kit cells", dual, net, REFERENCE, together=True)


def same_function(a: Dual, b: Dual) -> bool:
    """Two input pairs and one output pair each, and the same truth table in pair order."""
    if len(a.in_pairs) != len(b.in_pairs) or len(a.out_pairs) != 1 or len(b.out_pairs) != 1:
        return False
    for ca, cb in zip(a.codes(), b.codes()):
        if a.value(ca)[a.out_pairs[0]] != b.value(cb)[b.out_pairs[0]]:
            return False
    return True


def cells_of(views: Path, cells=None) -> list[Design]:
    """The extracted designs of ``cells``, or of every dual-rail cell with the reference's
    function."""
    if cells:
        return members_of(Path(views), cells, ("extracted",))
    from . import cells as D
    ref = Dual(REF_PINS, REF_DUAL, REFERENCE)
    names = [c.name for c in D.library() if c.dual is not None and same_function(Dual.of(c), ref)]
    if not names:
        raise BadInput(f"no dual-rail cell has the function of the reference ({REF_DUAL['function']})")
    return members_of(Path(views), names, ("extracted",))


# ------------------------------------------------------------------ running
@dataclass
class Sample:
    seed: int
    q0: float       # Q(X=0), fC
    q1: float       # Q(X=1), fC

    @property
    def metric(self) -> float:
        return metric_pct(self.q0, self.q1)


@dataclass
class MCResult:
    design: str
    view: str
    pair: str
    m: int
    seed: int
    samples: list[Sample]
    nominal: Sample | None = None
    seconds: float = 0.0
    runs: list[dict] = field(default_factory=list)

    @property
    def values(self) -> list[float]:
        return [s.metric for s in self.samples]

    @property
    def mean(self) -> float:
        return statistics.fmean(self.values)

    @property
    def std(self) -> float:
        """Sample standard deviation (n - 1); needs two samples."""
        return statistics.stdev(self.values)

    def problems(self) -> list[str]:
        """What makes the figures unusable: fewer than two samples, a mean or standard
        deviation that is not finite, samples that do not differ."""
        v = self.values
        if len(v) < 2:
            return [f"{self.design}: {len(v)} sample(s); mean and deviation need two or more"]
        bad = []
        if not (math.isfinite(self.mean) and math.isfinite(self.std)):
            bad.append(f"{self.design}: mean {self.mean} or deviation {self.std} not finite")
        if len({(s.q0, s.q1) for s in self.samples}) < len(self.samples):
            bad.append(f"{self.design}: two samples gave the same charges: the draws do not vary")
        return bad


def _chunks(n: int, size: int) -> list[list[int]]:
    size = max(1, int(size))
    return [list(range(k, min(n, k + size))) for k in range(0, n, size)]


def run_mc(designs: list[Design], out: Path, samples: int = SAMPLES, seed: int = SEED, m: int = M_DEFAULT,
           workers: int = 2, chunk: int = CHUNK, nominal: bool = True, corner: str = CORNER,
           timing=None) -> list[MCResult]:
    """``samples`` mismatch samples of the paper's pair of events on each design (and the
    nominal pair when ``nominal``); run folders out/<design>/mc_<first>-<last> and
    out/<design>/nominal.  Raises BalanceError listing every problem."""
    timing = timing or default_timing()
    cn = CORNERS[corner]
    out = Path(out)
    jobs, keys = [], []
    for dz in designs:
        pp = paper_pair(dz.dual)
        evs = [(pp, 0), (pp, 1)]
        for ks in _chunks(samples, chunk):
            seeds = [seed + k for k in ks]
            keys.append((dz, "mc"))
            jobs.append(_job(dz, evs, cn, m, timing, out / dz.name / f"mc_{ks[0]}-{ks[-1]}", seeds, True))
        if nominal:
            keys.append((dz, "nominal"))
            jobs.append(_job(dz, evs, cn, m, timing, out / dz.name / "nominal", None, False))
    t0 = time.monotonic()
    results = run_pool(jobs, workers)
    secs = time.monotonic() - t0
    errors = [e for r in results for e in r["errors"]]
    if errors:
        raise BalanceError(f"{len(errors)} problem(s):\n  " + "\n  ".join(errors))
    res = {dz.name: MCResult(dz.name, dz.view, paper_pair(dz.dual).label, m, seed, [], seconds=secs)
           for dz in designs}
    for (dz, kind), r in zip(keys, results):
        got: dict = {}
        for plan, q in r["events"]:
            got.setdefault(plan.sample, {})[plan.xv] = q["w"]
        mr = res[dz.name]
        mr.runs.append({"kind": kind, "seconds": r["seconds"], "log": r["log"]})
        for sd, qs in got.items():
            if set(qs) != {0, 1}:
                raise BalanceError(f"{dz.name}: an event of the sample of seed {sd} is missing ({r['log']})")
            s = Sample(sd if sd is not None else -1, qs[0], qs[1])
            if kind == "nominal":
                mr.nominal = s
            else:
                mr.samples.append(s)
    for mr in res.values():
        mr.samples.sort(key=lambda s: s.seed)
        if len(mr.samples) != samples:
            raise BalanceError(f"{mr.design}: {len(mr.samples)} samples of {samples}")
    return list(res.values())


def _job(dz, evs, cn, m, timing, run_dir, seeds, mismatch):
    return lambda: simulate(dz, evs, cn, m, timing, run_dir, seeds, ("w",), mismatch)


# ------------------------------------------------------------------ reports
def _paper(mr: MCResult) -> tuple[float, float]:
    return PAPER["wddl"] if mr.design == REFERENCE else PAPER["seclib"]


def lines(results: list[MCResult]) -> list[str]:
    out = []
    for mr in results:
        pm, ps = _paper(mr)
        nom = f", nominal {mr.nominal.metric:+.3f} %" if mr.nominal else ""
        out.append(f"montecarlo {mr.design} ({mr.view}, M={mr.m}, {mr.pair}, {len(mr.samples)} samples, "
                   f"seeds {mr.seed}..{mr.seed + len(mr.samples) - 1}): mean {mr.mean:+.3f} %, "
                   f"std {mr.std:.3f} %{nom}; paper {pm:+.2f} +- {ps:.2f} %")
    return out


def markdown(results: list[MCResult], m: int, head: list[str] | None = None) -> str:
    t = default_timing()
    c = CORNERS[CORNER]
    text = [
        "# Monte Carlo of SecLib's metric: a dual-rail cell beside a WDDL AND of kit cells",
        "",
        *(runinfo.head() if head is None else head),
        "The metric of \"Security Evaluation of a Balanced Quasi-Delay Insensitive Library (SecLib)\", "
        "section 3.4, Table 1: (Q(A=0) - Q(A=1)) / mean, in %, signed, Q the charge drawn from the "
        "cell's own supply for the event A=0, B:0->1 and for A=1, B:0->1. Compared with the paper's "
        "figures, never gated.",
        "",
        f"Bench (skald.balance): the cell alone on its own {c.voltage:g} V supply, corner {CORNER} "
        f"({c.section}_mismatch of the kit's cornerMOSlv.lib: per-device mismatch on every device, "
        f"drivers and loads included), {c.temperature:g} C; each input rail driven by a kit {KIT_DRIVER} "
        f"of multiplicity {m} (itself driven by an ideal ramp of {t.ramp_ns * 1000:.1f} ps), each output "
        f"rail loaded by a kit {KIT_DRIVER} of multiplicity {m}; Q from B's edge over {t.window_ns:g} ns "
        "(skald.balance gives why), outputs checked settled.",
        "",
        f"- the dual-rail cell, extracted: A valid at {t.t0_ns:g} ns, then B: spacer -> 1 {t.gap_ns:g} ns "
        "later (four-phase, one input pair at a time);",
        f"- the WDDL AND of kit cells: Z1 = {WDDL_TRUE}(A1, B1), Z0 = {WDDL_FALSE}(A0, B0) on the cell's "
        "own supply; A and B leave the spacer together, as WDDL evaluates.",
        "",
        "Sample k (k = 0, 1, ...) draws with the seed first + k (ngspice `setseed`, then `mc_source`); "
        "both events of a sample run in one ngspice process with the same draw, and a sample's figures "
        "depend on its seed alone. A driver or load of multiplicity M is one drawn device scaled by M. "
        "Standard deviation: of the sample (n - 1). Nominal: the same bench without mismatch. View "
        "'kit cells': the kit's spice netlists of the standard cells (no extraction).",
        "",
        "| design | view | samples | seeds | mean | std | min | max | nominal | paper (Table 1) |",
        "|---|---|---:|---|---:|---:|---:|---:|---:|---:|",
    ]
    for mr in results:
        pm, ps = _paper(mr)
        name = (f"WDDL AND ({WDDL_TRUE}, {WDDL_FALSE})" if mr.design == REFERENCE else mr.design)
        nom = f"{mr.nominal.metric:+.3f} %" if mr.nominal else "not run"
        v = mr.values
        text.append(f"| {name} | {mr.view} | {len(v)} | {mr.seed}..{mr.seed + len(v) - 1} | "
                    f"{mr.mean:+.3f} % | {mr.std:.3f} % | {min(v):+.3f} % | {max(v):+.3f} % | {nom} | "
                    f"{pm:+.2f} +- {ps:.2f} % |")
    text += ["", "Mean charges (fC):", "", "| design | Q(A=0) | Q(A=1) |", "|---|---:|---:|"]
    for mr in results:
        text.append(f"| {mr.design} | {statistics.fmean(s.q0 for s in mr.samples):.4f} | "
                    f"{statistics.fmean(s.q1 for s in mr.samples):.4f} |")
    secs = max((mr.seconds for mr in results), default=0.0)
    nruns = sum(len(mr.runs) for mr in results)
    text += ["", f"{nruns} ngspice runs, {secs:.1f} s wall time."]
    return "\n".join(text) + "\n"


def as_dict(results: list[MCResult]) -> dict:
    return {"results": [{"design": mr.design, "view": mr.view, "pair": mr.pair, "m": mr.m, "seed": mr.seed,
                         "mean_pct": mr.mean, "std_pct": mr.std,
                         "nominal_pct": mr.nominal.metric if mr.nominal else None,
                         "paper": _paper(mr),
                         "samples": [{"seed": s.seed, "q_x0_fc": s.q0, "q_x1_fc": s.q1, "metric_pct": s.metric}
                                     for s in mr.samples], "runs": mr.runs}
                        for mr in results]}


# ------------------------------------------------------------------ CI
def summary(x: MCResult) -> dict[str, float]:
    """A design's figures as the report's table gives them (what report_rows reads back):
    samples, mean, std, the least and the greatest metric (%, rounded to 1e-3)."""
    return {"samples": float(len(x.samples)), "mean": round(x.mean, 3), "std": round(x.std, 3),
            "min": round(min(x.values), 3), "max": round(max(x.values), 3)}


def ci_check(views: Path, out: Path, workers: int = 2, samples: int = 3, seed: int = SEED,
             m: int = M_DEFAULT) -> tuple[bool, list[str]]:
    """A few samples to show the Monte Carlo works and its figures parse: every cell with
    the reference's function and the reference, through the command `make montecarlo`
    runs (this module's entry point, its report included: one process per design); its
    report must parse and give the figures of its own samples; the samples run again one
    process per sample and must give the same numbers; mean and deviation finite, the
    samples different from each other."""
    out = Path(out)
    # the command `make montecarlo` runs, with these samples in one process per design
    rep = out / "target" / "montecarlo_report.md"
    args = ["--views", str(views), "--out", str(out / "target"), "--samples", str(samples),
            "--seed", str(seed), "--m", str(m), "--workers", str(workers), "--chunk", str(samples),
            "--report", str(rep)]
    rc, a = _main(args)
    if rc or a is None or not rep.is_file():
        return False, (lines(a) if a else []) + [
            f"montecarlo target (python -m skald.montecarlo {' '.join(args)}): exit {rc}, report "
            f"{'written' if rep.is_file() else 'missing'}"]
    designs = cells_of(views) + [reference_design(out)]
    b = run_mc(designs, out / "split", samples, seed, m, workers, chunk=1, nominal=False)
    ok, text = True, lines(a)
    try:
        rows = report_rows(rep.read_text())
    except ValueError as e:
        return False, text + [str(e)]
    for x in a:
        name = f"WDDL AND ({WDDL_TRUE}, {WDDL_FALSE})" if x.design == REFERENCE else x.design
        r = rows.get(name)
        want = summary(x)
        if r != want:
            ok = False
            text.append(f"montecarlo target report {name}: {r} where the samples give {want}")
        else:
            text.append(f"montecarlo target report {name}: {len(x.samples)} samples, mean {r['mean']:+.3f} %, "
                        f"std {r['std']:.3f} %, min {r['min']:+.3f} %, max {r['max']:+.3f} %: parsed, "
                        f"equal to the samples")
    by = {y.design: y for y in b}
    for x in a:
        y = by.get(x.design)
        bad = x.problems()
        same = y is not None and [(s.seed, s.q0, s.q1) for s in x.samples] == [
            (s.seed, s.q0, s.q1) for s in y.samples]
        if not same:
            bad.append(f"{x.design}: the same seeds gave other numbers in another split "
                       f"({x.values} against {y.values if y else 'none'})")
        ok = ok and not bad
        text += bad
        text.append(f"montecarlo repeat {x.design}: {len(x.samples)} samples, one process and one process "
                    f"per sample: " + ("identical" if same else "DIFFERENT"))
    return ok, text


# ------------------------------------------------------------------ entry point
def main(argv=None) -> int:
    return _main(argv)[0]


def _main(argv=None) -> tuple[int, list[MCResult] | None]:
    """main(), also giving the results it reported (None when it measured nothing)."""
    ap = argparse.ArgumentParser(prog="python3 -m skald.montecarlo", description=__doc__.splitlines()[0])
    ap.add_argument("--views", required=True, help="folder python3 -m skald.views --out built")
    ap.add_argument("--out", required=True, help="folder for the runs, montecarlo.md and montecarlo.json")
    ap.add_argument("--cell", nargs="+", help="dual-rail cells (default: those with the reference's function)")
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--seed", type=int, default=SEED)
    ap.add_argument("--m", type=int, default=M_DEFAULT, help="multiplicity of each kit-inverter driver and load")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--chunk", type=int, default=CHUNK, help="samples per ngspice process")
    ap.add_argument("--report", help="also write the Markdown report here")
    a = ap.parse_args(argv)
    from .cells import DefError
    from .kit import NoKit
    from .stick import StickError
    if a.samples < 2:
        print("error: --samples must be 2 or more (a deviation needs two)", file=sys.stderr)
        return 2, None
    out = Path(a.out)
    try:
        designs = cells_of(Path(a.views), a.cell) + [reference_design(out)]
        res = run_mc(designs, out, a.samples, a.seed, a.m, a.workers, a.chunk)
    except (BadInput, DefError, StickError, NoKit) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2, None
    except BalanceError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1, None
    bad = [p for mr in res for p in mr.problems()]
    text = markdown(res, a.m)
    out.mkdir(parents=True, exist_ok=True)
    (out / "montecarlo.md").write_text(text)
    (out / "montecarlo.json").write_text(json.dumps(as_dict(res), indent=1) + "\n")
    print("\n".join(lines(res)))
    if bad:
        # a run with problems writes no report where one is asked for (--report): the
        # committed one stays as its run left it
        print("error: " + "; ".join(bad), file=sys.stderr)
        return 1, res
    if a.report:
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        Path(a.report).write_text(text)
        print(f"report: {a.report}")
    return 0, res


def report_rows(text: str) -> dict[str, dict[str, float]]:
    """The figures of a montecarlo.md's table, per design as named in it: mean, std, min,
    max (%) and samples.  ValueError on a row that does not parse."""
    rows = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 10 or cells[0] in ("design", "---") or cells[0].startswith("---"):
            continue
        try:
            rows[cells[0]] = {"samples": float(cells[2]),
                              **{k: float(cells[i].removesuffix("%").strip())
                                 for k, i in (("mean", 4), ("std", 5), ("min", 6), ("max", 7))}}
        except ValueError as e:
            raise ValueError(f"montecarlo report row does not parse: {line!r} ({e})")
    return rows


if __name__ == "__main__":
    sys.exit(main())
