"""OpenSTA scripts written from spec.toml.

    from skald.sta import write_sta_script
    write_sta_script(folder / "sta_typ.tcl", "typ")     # CI: committed lib/, block netlist

The constraints come from spec.toml's [sdc] and [derate] (the same values the
committed flow SDC holds; skald.spec checks both), the Liberty from the
corner's [corners.<name>].liberty, the design and netlist from [flow].  A
script that reads an SDC file (skald.flow: the routed design's SDC) gets
`read_sdc` instead of the inline constraints.
"""
from __future__ import annotations

import re

from pathlib import Path

from .spec import ROOT, load_spec

# what CI reports: every path with slews and caps, then the Liberty limits
REPORTS = ("report_checks -unconstrained -fields {slew cap} -digits 4",
           "report_check_types -max_slew -max_capacitance -violators")


def sdc_commands(spec: dict | None = None) -> list[str]:
    """The block's constraints as SDC commands, from the spec."""
    s = spec or load_spec()
    c, d = s["sdc"], s["derate"]
    if not c["clock_virtual"]:
        raise ValueError("spec.toml [sdc] clock_virtual = false: the clock's source pin is not in the spec")
    return [
        f"create_clock -name {c['clock_name']} -period {c['clock_period_ns']:g}",
        f"set_input_delay {c['input_delay_ns']:g} -clock {c['clock_name']} [all_inputs]",
        f"set_output_delay {c['output_delay_ns']:g} -clock {c['clock_name']} [all_outputs]",
        f"set_input_transition {c['input_transition_ns']:g} [all_inputs]",
        f"set_load {c['output_load_pf']:g} [all_outputs]",
        f"set_timing_derate -early {d['early']:g}",
        f"set_timing_derate -late {d['late']:g}",
    ]


def sta_script(corner: str, *, lib: Path | None = None, verilog: Path | None = None, top: str | None = None,
               sdc: Path | None = None, spef: Path | None = None, reports=REPORTS,
               spec: dict | None = None, root: Path = ROOT) -> str:
    """OpenSTA Tcl for one corner.  Defaults: the committed Liberty of the
    corner (root/lib/<liberty>.lib), the block netlist and design of [flow],
    constraints inline from the spec (or `read_sdc sdc` when sdc is given)."""
    s = spec or load_spec()
    if corner not in s["corners"]:
        raise ValueError(f"spec.toml has no corner {corner!r} (has {', '.join(s['corners'])})")
    lib = lib or root / "lib" / f"{s['corners'][corner]['liberty']}.lib"
    verilog = verilog or root / s["flow"]["verilog"]
    top = top or s["flow"]["design"]
    lines = [f"# OpenSTA, corner {corner}: written by skald.sta from spec.toml",
             f"read_liberty {lib}", f"read_verilog {verilog}", f"link_design {top}"]
    lines += [f"read_sdc {sdc}"] if sdc is not None else sdc_commands(s)
    if spef is not None:
        lines.append(f"read_spef {spef}")
    lines += list(reports) + ["exit", ""]
    return "\n".join(lines)


def write_sta_script(path: Path | str, corner: str, **kw) -> Path:
    """Write sta_script(corner, **kw) to path (whole file, or nothing on error)."""
    text = sta_script(corner, **kw)
    p = Path(path)
    p.parent.mkdir(parents=True, exist_ok=True)
    tmp = p.with_name(p.name + ".tmp")
    tmp.write_text(text)
    tmp.replace(p)
    return p


def log_problems(text: str) -> list[str]:
    """The STA gate on OpenSTA's output: no Error or Warning line, an arrival reported
    (a 'data arrival time' line that carries its figure), and every path report read whole
    (path_problems)."""
    probs = [l for l in text.splitlines() if l.lstrip().startswith(("Error", "Warning"))]
    if not re.search(r"^\s*-?\d+(\.\d+)?\s+data arrival time", text, re.M):
        probs.append("no data arrival time reported" + (
            " (a 'data arrival time' line without its figure)" if "data arrival time" in text else ""))
    return probs + path_problems(text)


def corner_verdicts(runs: dict[str, tuple[int, str]], corners) -> dict[str, list[str]]:
    """The STA gate at each corner (runs: corner -> (OpenSTA's exit code, its output)):
    corner -> its problems, [] when OpenSTA exited 0 and log_problems finds nothing.
    A corner of ``corners`` without a run fails, and so does a run of a corner not
    asked for."""
    out = {}
    for k in corners:
        if k not in runs:
            out[k] = ["not run"]
            continue
        rc, text = runs[k]
        out[k] = ([f"exit code {rc}"] if rc else []) + log_problems(text)
    out |= {k: ["a run of a corner not asked for"] for k in runs if k not in out}
    return out


def path_problems(text: str) -> list[str]:
    """Path reports cut or garbled: from each 'Startpoint:' line on (to the next one) a
    path must name its Endpoint and Path Group and reach its data arrival time; one
    timed against a clock (a Path Group other than '(none)' or 'unconstrained') its data
    required time and slack too.  Each problem names the path's line."""
    lines = text.splitlines()
    starts = [i for i, l in enumerate(lines) if l.startswith("Startpoint:")]
    out = []
    for k, i in enumerate(starts):
        block = lines[i:starts[k + 1] if k + 1 < len(starts) else len(lines)]
        where = f"line {i + 1} ({lines[i].strip()})"
        group = next((l.split(":", 1)[1].strip() for l in block if l.startswith("Path Group:")), None)
        need = [("Endpoint:", lambda l: l.startswith("Endpoint:")),
                ("Path Group", lambda l: l.startswith("Path Group:")),
                ("data arrival time", lambda l: l.rstrip().endswith("data arrival time"))]
        if group not in (None, "(none)", "unconstrained"):
            need += [("data required time", lambda l: l.rstrip().endswith("data required time")),
                     ("slack", lambda l: " slack" in l and (l.rstrip().endswith(")") or l.rstrip().endswith("slack")))]
        for what, hit in need:
            if not any(hit(l) for l in block):
                out.append(f"path report at {where} has no {what} (cut off or garbled)")
    return out
