"""The ring proof's report: lines for CI and a Markdown page (one run's figures), the
page opening with the run that made it (skald.runinfo: commit, UTC date, command)."""
from __future__ import annotations

from .. import runinfo
from .bench import STAGES as BENCH_STAGES, TICK_FO4
from .chain import KINDS
from .gate import error_pct
from .limits import MAX_MODEL_ERROR_PCT, TARGET_CORNER, TARGET_FO4
from .sim import COUNT_MIN, SETTLE, SPAN_MARGIN, STATED_STAGE

SOURCES = [
    "Cycle time of a marked graph (decision-free timed Petri net) = the largest, over its "
    "cycles, of the delay on the cycle over the tokens on it: C. V. Ramamoorthy and G. S. Ho, "
    "\"Performance Evaluation of Asynchronous Concurrent Systems Using Petri Nets\", IEEE "
    "Transactions on Software Engineering, 1980, the section on decision-free systems.",
    "The largest cycle mean by Karp's characterization: R. M. Karp, \"A characterization of the "
    "minimum cycle mean in a digraph\", Discrete Mathematics, 1978 (with maxima for minima).",
    "The ring's throughput limited by its tokens, by its bubbles, or by a neighbour pair's local "
    "loop: T. E. Williams, \"Self-Timed Rings and their Application to Division\", PhD thesis, "
    "Stanford University, 1991, and \"Performance of Iterative Computation in Self-Timed Rings\", "
    "Journal of VLSI Signal Processing, 1994.",
]


def best(r, view: str, corner: str):
    """(K, RingRun) of the live ring with the shortest simulated cycle at ``view`` and
    ``corner``; None when there is none."""
    found = None
    for c in r.cases:
        if c.view.name != view or c.corner != corner:
            continue
        for k, run in c.sims.items():
            if run.deadlock or run.cycle_ps is None:
                continue
            if found is None or run.cycle_ps < found[1].cycle_ps:
                found = (k, run)
    return found


def target(r) -> tuple[str, str]:
    """(verdict word, line): the cycle time at the target corner for the best K, in FO4 of
    the kit inverter, against spec.toml [ring] target_fo4; judged on the extracted view."""
    views = [c.view.name for c in r.cases]
    view = "ring layout" if "ring layout" in views else "extracted"
    b = best(r, view, TARGET_CORNER)
    f = r.fo4.get(TARGET_CORNER)
    if b is None or f is None:
        return "not judged", (f"target {TARGET_FO4:g} FO4 at {TARGET_CORNER} for the best K: not judged "
                              f"(no {view} ring simulation or no FO4 at {TARGET_CORNER})")
    k, run = b
    x = run.cycle_ps / f["kit"]["fo4_ps"]
    met = x <= TARGET_FO4
    return ("met" if met else "NOT MET"), (
        f"target {TARGET_FO4:g} FO4 at {TARGET_CORNER} for the best K ({view}): K={k}, "
        f"{run.cycle_ps:.1f} ps = {x:.2f} FO4 of {r.kit_inverter} ({f['kit']['fo4_ps']:.1f} ps): "
        f"{'met' if met else 'NOT MET'}")


def _fo4(r, corner: str, who: str = "kit"):
    f = r.fo4.get(corner)
    return f[who]["fo4_ps"] if f else None


def table_rows(r) -> list[dict]:
    out = []
    for c in r.cases:
        ks = sorted(set(c.model) | set(c.sims))
        for k in ks:
            ct = c.model.get(k)
            run = c.sims.get(k)
            cf = c.closed.get(k)
            row = {"view": c.view.name, "corner": c.corner, "k": k,
                   "model_ps": ct.ps if ct else None, "term": cf[1] if cf else None,
                   "model_deadlock": ct is None and k in c.model,
                   "tokens": ct.tokens if ct else None,
                   "tpc": ct.transitions_per_cycle if ct and c.depths else None,
                   "sim_ps": None, "sim_deadlock": None, "toggle_hz": None, "spread_pct": None,
                   "seconds": run.seconds if run else None}
            if run is not None:
                row["sim_deadlock"] = run.deadlock
                if not run.deadlock:
                    row["sim_ps"] = run.cycle_ps
                    row["toggle_hz"] = run.toggle_hz
                    row["spread_pct"] = run.spread_pct
            if row["model_ps"] and row["sim_ps"]:
                row["error_pct"] = error_pct(row["model_ps"], row["sim_ps"])
            f4k, f4o = _fo4(r, c.corner, "kit"), _fo4(r, c.corner, "ours")
            for key in ("model_ps", "sim_ps"):
                row[key.replace("_ps", "_fo4")] = row[key] / f4k if row[key] and f4k else None
                row[key.replace("_ps", "_fo4_ours")] = row[key] / f4o if row[key] and f4o else None
            out.append(row)
    return out


def _f(x, fmt="{:.1f}", none="-"):
    return none if x is None else fmt.format(x)


def _dl(row) -> str:
    m = "deadlock" if row["model_deadlock"] else "live"
    s = "-" if row["sim_deadlock"] is None else ("deadlock" if row["sim_deadlock"] else "live")
    return f"{m} / {s}"


def lines(r) -> list[str]:
    L = [f"rings: {r.n} stages, K = 1..{r.kmax} live by the model, K = {r.kmax + 1} one past it "
         f"(deadlock); corners {', '.join(r.corners)}"]
    if r.members:
        L.append(f"stage cells: {', '.join(r.members.names)} ({r.members.source})")
    L += [f"note: {n}" for n in r.notes]
    for c, f in r.fo4.items():
        L.append(f"FO4 {c}: {r.inverter} {f['ours']['fo4_ps']:.1f} ps, {r.kit_inverter} "
                 f"{f['kit']['fo4_ps']:.1f} ps (skald.fo4 chain, same run)")
    for h in r.hold:
        L.append(h.line())
    for h in r.damaged:
        L.append(("caught " if not h.ok else "MISSED ") + "keeper removed: " + h.line())
    for c in r.cases:
        if c.bench:
            L += c.bench.lines()
        if c.depths:
            L.append(f"{c.view.name} {c.corner}: gate transitions L->R {c.depths.f}, R->LE {c.depths.le}, "
                     f"RE->R {c.depths.re}")
        L += [f"PROBLEM {c.view.name} {c.corner}: {p}" for p in c.problems]
    L += r.bounds_lines
    L.append("view        corner K  model ps  term      sim ps   error   model FO4  sim FO4  trans/cyc  "
             "R0 toggle MHz  deadlock (model/sim)")
    for row in table_rows(r):
        term = (row["term"] or "").split(" (")[-1].rstrip(")").split(",")[0]
        L.append(f"{row['view']:<11} {row['corner']:<6} {row['k']}  {_f(row['model_ps']):>8}  {term:<9} "
                 f"{_f(row['sim_ps']):>7}  {_f(row.get('error_pct'), '{:.2f} %'):>7}  "
                 f"{_f(row['model_fo4'], '{:.2f}'):>9}  "
                 f"{_f(row['sim_fo4'], '{:.2f}'):>7}  {_f(row['tpc'], '{:.1f}'):>9}  "
                 f"{_f(row['toggle_hz'] and row['toggle_hz'] / 1e6, '{:.1f}'):>13}  {_dl(row)}")
    L += r.gate_lines
    L += r.case_lines
    L.append(target(r)[1])
    L += [f"PROBLEM {p}" for p in r.problems]
    L.append(f"rings: {'OK' if r.ok else 'FAILED'} in {r.seconds:.0f} s")
    return L


def markdown(r, head: list[str] | None = None) -> str:
    """The page; ``head`` is the run that made it (skald.runinfo.head(), the default)."""
    rows = table_rows(r)
    word, tline = target(r)
    M_ = [f"# Self-timed rings: model against simulation ({r.n} stages)", ""]
    M_ += runinfo.head() if head is None else head
    M_ += [f"Written by skald.ring (docs/rings.md); the figures of the run above. "
           f"Verdict: **{'OK' if r.ok else 'FAILED'}**.", "",
           f"Stage cells: {', '.join(r.members.names) if r.members else '-'}"
           f"{' (' + r.members.source + ')' if r.members else ''}. Tokens at stages 0, 2, 4, ..., "
           f"values 0, 1, 0, ...; K = 1..{r.kmax} keeps the ring live by the model, "
           f"K = {r.kmax + 1} deadlocks by it.", ""]
    M_ += ["## FO4 (same run)", "",
           f"skald.fo4: a 5-stage chain of the inverter, each stage loaded by 4 copies, middle stage, "
           f"mean of rise and fall. \"FO4\" below is the kit inverter's ({r.kit_inverter}).", "",
           f"| corner | {r.inverter} FO4 (ps) | {r.kit_inverter} FO4 (ps) |", "|---|---|---|"]
    for c, f in r.fo4.items():
        M_.append(f"| {c} | {f['ours']['fo4_ps']:.1f} | {f['kit']['fo4_ps']:.1f} |")
    M_ += ["", "## Stage delays (stage bench, the member that resets empty)", "",
           f"A chain of {BENCH_STAGES} stages, the stage under test in the middle, ideal sources beyond "
           f"its neighbours; pin to pin at 50 %, mean of the two rails (the rails' values in brackets); "
           f"windows of (ticks + spare) x {TICK_FO4:g} kit FO4.", "",
           "| view | corner | " + " | ".join(f"{k} (ps)" for k in KINDS) + " |",
           "|---|---|" + "---|" * len(KINDS)]
    for c in r.cases:
        if c.bench:
            b = c.bench
            M_.append(f"| {c.view.name} | {c.corner} | " + " | ".join(
                f"{b.kind_ps(k):.1f} ({b.rails[(k, 0)]:.1f}/{b.rails[(k, 1)]:.1f})" for k in KINDS) + " |")
    M_ += [""] + [f"- {x}" for x in r.bounds_lines]
    M_ += ["", "## Cycle time: model against simulation", "",
           "Model: the largest cycle ratio of the ring's marked graph (f_up, f_dn forward; "
           "r_dn = le_dn + re_dn and r_up = le_up + re_up backward), equal to the closed form "
           "max(N f_up / K, N f_dn / K, N (r_up + r_dn) / (N - 2K), f_up + f_dn + r_up + r_dn). "
           f"Simulation: LE falling at stage {STATED_STAGE}, mean over the count after {SETTLE} cycles "
           f"(count at least {COUNT_MIN}, a multiple of K and of the critical cycle's tokens), span "
           f"{SPAN_MARGIN:g} x the predicted cycles; spread: the stages' own means, largest less "
           f"smallest. Gate: |model - simulation| / simulation <= {MAX_MODEL_ERROR_PCT:g} %. "
           "Transitions per cycle: gate transitions on the critical cycle per token on it. "
           "Toggle rate: R0 of the stated stage, rising and falling edges per second.", "",
           "| view | corner | K | model (ps) | regime | simulation (ps) | error | model (FO4) | "
           "simulation (FO4) | simulation (FO4 of ours) | transitions / cycle | R0 toggle rate (MHz) | "
           "deadlock (model / sim) | stage spread |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        term = (row["term"] or "-").split(" (")[-1].rstrip(")")
        M_.append(f"| {row['view']} | {row['corner']} | {row['k']} | {_f(row['model_ps'])} | {term} | "
                  f"{_f(row['sim_ps'])} | {_f(row.get('error_pct'), '{:.2f} %')} | "
                  f"{_f(row['model_fo4'], '{:.2f}')} | {_f(row['sim_fo4'], '{:.2f}')} | "
                  f"{_f(row['sim_fo4_ours'], '{:.2f}')} | {_f(row['tpc'], '{:.1f}')} | "
                  f"{_f(row['toggle_hz'] and row['toggle_hz'] / 1e6, '{:.1f}')} | {_dl(row)} | "
                  f"{_f(row['spread_pct'], '{:.2f} %')} |")
    views = sorted({c.view.name for c in r.cases})
    if "schematic" in views and len(views) > 1:
        other = [v for v in views if v != "schematic"]
        M_ += ["", "## Schematic beside extracted (simulated cycle time, ps)", "",
               "| corner | K | schematic | " + " | ".join(other) + " | " +
               " | ".join(f"{v} / schematic" for v in other) + " |",
               "|---|---|---|" + "---|" * (2 * len(other))]
        by = {(x["view"], x["corner"], x["k"]): x for x in rows}
        for c in r.corners:
            for k in range(1, r.kmax + 2):
                s = by.get(("schematic", c, k), {}).get("sim_ps")
                os_ = [by.get((v, c, k), {}).get("sim_ps") for v in other]
                M_.append(f"| {c} | {k} | {_f(s) if s else 'deadlock' if k == r.kmax + 1 else '-'} | " +
                          " | ".join(_f(o) if o else ('deadlock' if k == r.kmax + 1 else '-') for o in os_) + " | " +
                          " | ".join(_f(o / s if o and s else None, '{:.3f}') for o in os_) + " |")
    M_ += ["", "## Target", "", tline + ".", ""]
    M_ += ["## Hold check (keeper fault)", "",
           "Every state the stage's environment reaches with a rail holding (its L and RE disagree), "
           "DC operating point from a .nodeset at the held values; a copy of the empty member with the "
           "keeper of one C-element removed must lose a value.", ""]
    M_ += ["- " + h.line() for h in r.hold]
    M_ += ["- " + ("caught: " if not h.ok else "MISSED: ") + h.line() for h in r.damaged]
    M_ += ["", "## Gate", ""] + ["    " + x for x in r.gate_lines] + [""]
    M_ += ["Committed cases (tests/cases/ring/cases.toml):", ""] + ["    " + x for x in r.case_lines]
    if r.problems or any(c.problems for c in r.cases):
        M_ += ["", "## Problems", ""] + [f"- {p}" for p in r.problems] + [
            f"- {c.view.name} {c.corner}: {p}" for c in r.cases for p in c.problems]
    M_ += ["", "## Sources", ""] + [f"- {s}" for s in SOURCES]
    M_ += ["", "## Run times (s)", "", "| job | s |", "|---|---|"] + [
        f"| {k} | {v} |" for k, v in r.times.items()] + ["", f"Whole run: {r.seconds:.0f} s.", ""]
    return "\n".join(M_)
