"""Behavioural Verilog models of Skald cells, with delays from a Liberty file.

Logic comes from the Liberty cell itself: a ``statetable`` (one state
variable, as for the C-element, or one per output, as for a dual-rail cell,
or one per output rail, as for a pipeline stage) becomes a ``casez`` on the
inputs and the states, a next state X setting the state to 1'bx; an output
follows its ``state_function`` (an expression of the states: a stage's left
enable) or its ``internal_node`` (a statetable node) through a buffer; a
``function`` becomes a continuous assignment; a cell without signal pins
(filler) becomes an empty module.

Delays: one ``specify`` path per timing arc, ``(IN => OUT) = (rise, fall)`` (an arc
with one edge, such as a stage's reset arcs, carries its one delay for both), taken
from the ``cell_rise`` / ``cell_fall`` tables at the middle table point; an arc with
neither table, and an output of a cell with inputs that has no arc at all, are errors
(ValueError naming the arc), never a model without that delay;
a timing group with a ``when`` (a dual-rail arc's code) is a state-dependent path
``if (A0 & ~A1) (B0 => Z0) = ...`` and the default group beside it (the worst of the
codes) the ``ifnone`` path, which Icarus applies where no condition holds (the
return to spacer).  The middle table point is
index_1[n1 // 2] (input transition) and index_2[n2 // 2] (load); for the 3x3
Skald tables that is 0.08 ns and 0.008 pF.  Times are ns under
```timescale 1ns/1ps``; Icarus needs ``-gspecify`` to apply them.

Power pins are in the port list only when ``USE_POWER_PINS`` is defined.

CLI::

    python3 -m skald.verilog_model --lib lib/skald_typ_1p20V_25C.lib -o verilog/skald.v
    python3 -m skald.verilog_model --lib L.lib --expected tests/cases/c2_stimulus.txt \
        --cell skald_c2_1        # print the Icarus (time, Q) sequence
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
from pathlib import Path

from skald.liberty import Group, read_liberty
from skald.char.stimulus import read_stimulus, sample_times
from skald.tool import ToolError, run as run_tool


def _values(g: Group) -> list[list[float]]:
    raw = g.attr("values")
    return [[float(x) for x in row.split(",")] for row in raw]


def _index(g: Group, name: str) -> list[float]:
    return [float(x) for x in g.attr(name)[0].split(",")]


def mid_point_delay(timing: Group, table: str) -> float | None:
    tabs = timing.groups(table)
    if not tabs:
        return None
    t = tabs[0]
    vals = _values(t)
    i = len(_index(t, "index_1")) // 2
    j = len(_index(t, "index_2")) // 2
    return vals[i][j]


def _unq(s: str) -> str:
    return s.strip().strip('"')


def _function_to_verilog(f: str) -> str:
    f = _unq(f).replace("!", "~").replace("*", "&").replace("+", "|")
    # constants (a tie's "1" / "0") as one-bit literals
    return re.sub(r"(?<![\w'])([01])(?![\w'])", r"1'b\1", f)


def _statetable_rows(st: Group):
    table = _unq(st.attr("table"))
    rows = []
    for r in table.split(","):
        r = r.replace("\\", " ").strip()
        if not r:
            continue
        ins, cur, nxt = [x.split() for x in r.split(":")]
        rows.append((ins, cur, nxt))
    return rows


_BIT = {"L": "0", "H": "1", "-": "?"}
_NEXT = {"L": "0", "H": "1", "X": "x"}     # next states; N (hold) assigns nothing


def cell_model(cell: Group, power_pins=("VDD", "VSS")) -> str:
    name = cell.args[0]
    pins = cell.groups("pin")
    ins = [p.args[0] for p in pins if p.attr("direction") == "input"]
    outs = [p for p in pins if p.attr("direction") == "output"]
    pg = [p.args[0] for p in cell.groups("pg_pin")] or list(power_pins)
    sig = ins + [p.args[0] for p in outs]
    L = ["`celldefine"]
    head = f"module {name} (" + ", ".join(sig)
    L.append(head)
    L.append("`ifdef USE_POWER_PINS")
    L.append(("  , " if sig else "  ") + ", ".join(pg))
    L.append("`endif")
    L.append(");")
    for p in ins:
        L.append(f"  input {p};")
    for p in outs:
        L.append(f"  output {p.args[0]};")
    L.append("`ifdef USE_POWER_PINS")
    L.append("  inout " + ", ".join(pg) + ";")
    L.append("`endif")
    sts = cell.groups("statetable")
    states: list[str] = []
    if sts:
        st = sts[0]
        st_ins = _unq(st.args[0]).split()
        states = _unq(st.args[1]).split()
        L.append(f"  reg {', '.join(states)};")
        for state in states:
            L.append(f"  initial {state} = 1'bx;")
        width = len(st_ins) + len(states)

        def assign(pairs):
            a = [f"{n} = 1'b{b};" for n, b in pairs]
            return a[0] if len(a) == 1 else "begin " + " ".join(a) + " end"

        L.append(f"  always @({' or '.join(st_ins)}) begin")
        L.append(f"    casez ({{{', '.join(st_ins + states)}}})")
        for r_ins, cur, nxt in _statetable_rows(st):
            pat = "".join(_BIT[x] for x in r_ins) + "".join(_BIT[x] for x in cur)
            comment = f"// {' '.join(r_ins)} : {' '.join(cur)} : {' '.join(nxt)}"
            try:
                sets = [(n, _NEXT[x]) for n, x in zip(states, nxt) if x != "N"]
            except KeyError as e:
                raise ValueError(f"{name}: statetable next state {e.args[0]!r} (L, H, N or X)") from None
            if not sets:
                L.append(f"      {width}'b{pat}: ;  {comment} (hold)")
            else:
                L.append(f"      {width}'b{pat}: {assign(sets)}  {comment}")
        L.append(f"      default: {assign([(n, 'x') for n in states])}  // unknown inputs")
        L.append("    endcase")
        L.append("  end")
    for p in outs:
        o = p.args[0]
        sf, fn, node = p.attr("state_function"), p.attr("function"), p.attr("internal_node")
        # every name an output reads must be declared: Icarus would take an unknown one
        # as an implicit net (OpenSTA does not check state_function names either)
        for what, expr, known in (("state_function", sf, ins + states), ("function", fn, ins),
                                  ("internal_node", node, states)):
            unknown = sorted(set(re.findall(r"[A-Za-z_]\w*", _unq(expr))) - set(known)) if expr else []
            if unknown:
                noun = {"function": "input", "state_function": "input or statetable node",
                        "internal_node": "statetable node"}[what]
                raise ValueError(f"{name}: output {o}'s {what} names {', '.join(unknown)}, no {noun}")
        if sf is not None:
            L.append(f"  buf ({o}, {_function_to_verilog(sf)});")
        elif node is not None:
            L.append(f"  buf ({o}, {_unq(node)});")
        elif fn is not None:
            L.append(f"  assign {o} = {_function_to_verilog(fn)};")
    arcs = []
    for p in outs:
        groups = p.groups("timing")
        if ins and not groups:
            raise ValueError(f"{name}: output {p.args[0]} has no timing arc: no Verilog delay for it")
        if any(t.attr("related_pin") is None for t in groups):
            raise ValueError(f"{name}: a timing group of output {p.args[0]} names no related_pin")
        conditional = {_unq(t.attr("related_pin")) for t in groups if t.attr("when") is not None}
        for t in groups:
            rel = _unq(t.attr("related_pin"))
            r, f = mid_point_delay(t, "cell_rise"), mid_point_delay(t, "cell_fall")
            if r is None and f is None:
                when = t.attr("when")
                raise ValueError(f"{name}: arc {rel} -> {p.args[0]}"
                                 + (f" when {_unq(when)}" if when is not None else "")
                                 + " has neither a cell_rise nor a cell_fall table: no Verilog delay")
            # an arc with one edge (a C-element's P -> Q, a stage's RN -> R0, a dual-rail
            # code's rising group): the other edge never follows it, so the path carries
            # the one delay for both
            when = t.attr("when")
            cond = (f"if ({_function_to_verilog(when)}) " if when is not None else
                    "ifnone " if rel in conditional else "")
            arcs.append((cond, rel, p.args[0], r if r is not None else f, f if f is not None else r))
    if arcs:
        L.append("  specify")
        L.append("    // delays: cell_rise/cell_fall at the middle table point "
                 "(index_1[n/2], index_2[n/2]), ns")
        if any(a[0] for a in arcs):
            L.append("    // a conditional group (Liberty when) is an if path; the default group "
                     "beside it (the worst of the codes) the ifnone path")
        for cond, rel, o, r, f in arcs:
            L.append(f"    {cond}({rel} => {o}) = ({r:.3f}, {f:.3f});")
        L.append("  endspecify")
    L.append("endmodule")
    L.append("`endcelldefine")
    return "\n".join(L) + "\n"


def library_models(lib_path, cells: list[str] | None = None) -> str:
    lib = read_liberty(lib_path)
    parts = [f"// Behavioural models of {lib.args[0]} cells, written by skald.verilog_model",
             f"// from {Path(lib_path).name}; delays at the middle table point.",
             "`timescale 1ns/1ps", ""]
    for cell in lib.groups("cell"):
        if cells and cell.args[0] not in cells:
            continue
        parts.append(cell_model(cell))
    return "\n".join(parts)


# --------------------------------------------------------------- Icarus side

def testbench(cell: str, pins: list[str], steps, output="Q") -> str:
    """Testbench applying ``steps`` and printing 'time level' at each sample time;
    ``output`` is one pin or a list of pins (their levels printed side by side)."""
    outs = [output] if isinstance(output, str) else list(output)
    ts = sample_times(steps)
    L = ["`timescale 1ns/1ps", "module tb;"]
    L.append("  reg " + ", ".join(pins) + ";")
    L.append(f"  wire {', '.join(outs)};")
    conns = ", ".join(f".{p}({p})" for p in pins + outs)
    L.append(f"  {cell} dut ({conns});")
    L.append("  initial begin")
    events = []
    for t, vals in steps:
        events.append((t, 0, "  ".join(f"{p} = 1'b{v};" for p, v in zip(pins, vals))))
    for t in ts:
        events.append((t, 1, f'$display("%0.3f {"%b" * len(outs)}", $realtime, {", ".join(outs)});'))
    now = 0.0
    for t, _, stmt in sorted(events, key=lambda e: (e[0], e[1])):
        if t > now:
            L.append(f"    #{t - now:.3f};")
            now = t
        L.append("    " + stmt)
    L.append("    $finish;")
    L.append("  end")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def icarus_sequence(model_v, cell: str, stim_path, work_dir, output="Q"
                    ) -> list[tuple[float, str]]:
    """Run the stimulus on the model with Icarus; (sample time ns, level) per step
    (for a list of outputs, their levels side by side: '10')."""
    pins, steps = read_stimulus(stim_path)
    wd = Path(work_dir)
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    tb = wd / "tb.v"
    tb.write_text(testbench(cell, pins, steps, output))
    model = Path(model_v)
    if model.suffix == ".lib":  # build the model from a Liberty file
        mv = wd / "model.v"
        mv.write_text(library_models(model, [cell]))
        model = mv
    wd = wd.resolve()
    tb = tb.resolve()
    simv = wd / "tb.vvp"
    # Icarus that cannot start, exits with an error or hangs raises ToolError (a RuntimeError)
    r = run_tool(["iverilog", "-gspecify", "-o", str(simv), str(tb), str(model.resolve())],
                 log=wd / "iverilog.log", cwd=wd, writes=[simv])
    if r.stderr.strip():
        raise ToolError("iverilog", f"exit status 0 but it warned: {r.stderr.strip()}", wd / "iverilog.log")
    r = run_tool(["vvp", "-n", str(simv)], log=wd / "vvp.log", cwd=wd)
    out = []
    for line in r.stdout.splitlines():
        m = re.match(r"^([\d.]+) ([01xzXZ]+)$", line.strip())
        if m:
            out.append((round(float(m.group(1)), 6), m.group(2).lower()))
    if len(out) != len(steps):
        raise RuntimeError(f"expected {len(steps)} samples from vvp, got {len(out)}:\n{r.stdout}")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m skald.verilog_model")
    ap.add_argument("--lib", required=True, help="Liberty file")
    ap.add_argument("--cell", action="append", help="only these cells (repeat)")
    ap.add_argument("-o", "--output", help="Verilog file to write")
    ap.add_argument("--expected", metavar="STIMULUS",
                    help="print the Icarus (time, Q) sequence for this stimulus (needs one --cell)")
    ap.add_argument("--work-dir", default="build/icarus")
    a = ap.parse_args(argv)
    if a.output:
        Path(a.output).parent.mkdir(parents=True, exist_ok=True)
        Path(a.output).write_text(library_models(a.lib, a.cell))
        print(f"wrote {a.output}")
    if a.expected:
        if not a.cell or len(a.cell) != 1:
            ap.error("--expected needs exactly one --cell")
        for t, q in icarus_sequence(a.lib, a.cell[0], a.expected, a.work_dir):
            print(f"{t:g} {q}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
