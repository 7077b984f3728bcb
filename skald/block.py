"""The routed block's netlist, written from the cell definitions.

    python3 -m skald.block [-o flow/skald_block.v] [--check]

Every cell with logic (classes logic and tie) is placed COPIES times.  The
logic cells are taken in name order; each input takes the oldest signal not
yet used (a primary input when none is left), each output becomes such a
signal, and whatever is still unused at the end is a primary output.  Every
tie output drives one input of a logic cell on which its constant does not
decide the output (the other inputs still switch it), so no path is lost and
the tie is used as a library user uses one; never a rail of a dual-rail cell,
whose pairs follow the four-phase protocol.  ``--check`` fails when the
committed netlist differs from the one the definitions give now.
"""
from __future__ import annotations

import argparse
import sys
from collections import deque
from itertools import product
from pathlib import Path

from . import cells as D
from .spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
COPIES = 3


def _keeps_control(logic, i: int, level: int) -> bool:
    """With input i held at ``level``, can the other inputs still make the output
    both rise and fall (from states reachable with input i at that level)?"""
    n = len(logic.inputs)
    edges = set()
    for vec in product((0, 1), repeat=n):
        if vec[i] != level:
            continue
        for q in (0, 1):
            if logic.next_q(vec, q) != q:
                continue          # not a settled state
            for j in range(n):
                if j == i:
                    continue
                w = list(vec)
                w[j] ^= 1
                nq = logic.next_q(tuple(w), q)
                if nq != q:
                    edges.add("rise" if nq else "fall")
    return edges == {"rise", "fall"}


def plan(defs: list[D.Cell], copies: int = COPIES):
    """(instances, inputs, outputs): instances are (cell, name, {pin: net})."""
    logic = [c for c in defs if c.cls == "logic"]
    ties = [c for c in defs if c.cls == "tie"]
    if not logic:
        raise ValueError("no logic cell in the library: no block to build")
    insts: list[tuple[str, str, dict[str, str]]] = []
    # the inputs the ties will drive: (logic cell, pin) where the constant does not decide
    tie_sinks: dict[tuple[str, str], str] = {}
    for t in ties:
        lvl = t.tie_level
        found = None
        for c in logic:
            if c.dual is not None:
                continue          # a constant rail breaks the four-phase protocol
            lg = c.logic()
            for i, p in enumerate(lg.inputs):
                if len(lg.inputs) > 1 and _keeps_control(lg, i, lvl) and (c.name, p) not in tie_sinks:
                    found = (c.name, p)
                    break
            if found:
                break
        if found is None:
            raise ValueError(f"{t.path}: no input of a logic cell takes the constant {lvl} "
                             f"and still switches")
        tie_sinks[found] = t.name
    for t in ties:
        for k in range(copies):
            name = f"u_{t.name}_{k}"
            insts.append((t.name, name, {t.outputs[0]: f"n_{name}"}))
    pool: deque[str] = deque()
    inputs: list[str] = []
    for c in logic:
        for k in range(copies):
            name = f"u_{c.name}_{k}"
            conn = {}
            for p in c.inputs:
                if (c.name, p) in tie_sinks:           # copy k of the tie drives copy k
                    conn[p] = f"n_u_{tie_sinks[(c.name, p)]}_{k}"
                elif pool:
                    conn[p] = pool.popleft()
                else:
                    net = f"in{len(inputs)}"
                    inputs.append(net)
                    conn[p] = net
            for p in c.outputs:
                conn[p] = f"n_{name}"
                pool.append(conn[p])
            insts.append((c.name, name, conn))
    rename = {net: f"out{k}" for k, net in enumerate(pool)}
    insts = [(c, n, {p: rename.get(net, net) for p, net in conn.items()}) for c, n, conn in insts]
    return insts, inputs, list(rename.values())


def verilog(defs: list[D.Cell], design: str, copies: int = COPIES) -> str:
    insts, ins, outs = plan(defs, copies)
    wires = sorted({n for _, _, conn in insts for n in conn.values()} - set(ins) - set(outs))
    used = sorted({c for c, _, _ in insts})
    L = [f"// {design}: every Skald cell with logic, {copies} of each ({', '.join(used)}).",
         "// Written by python3 -m skald.block from cells/*.toml; do not edit.",
         "// Structural netlist for ORFS (SYNTH_NETLIST_FILES): no synthesis.",
         f"module {design} ({', '.join(ins + outs)});"]
    L += [f"  input {n};" for n in ins]
    L += [f"  output {n};" for n in outs]
    L += [f"  wire {n};" for n in wires]
    for cell, name, conn in insts:
        pins = ", ".join(f".{p}({n})" for p, n in conn.items())
        L.append(f"  {cell} {name} ({pins});")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    spec = load_spec()
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-o", "--out", default=str(ROOT / spec["flow"]["verilog"]))
    ap.add_argument("--check", action="store_true", help="compare with the committed netlist")
    a = ap.parse_args(argv)
    try:
        text = verilog(D.library(), spec["flow"]["design"])
    except (D.DefError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    out = Path(a.out)
    if a.check:
        same = out.is_file() and out.read_text() == text
        print(f"{out}: {'equals' if same else 'DIFFERS FROM'} the netlist the definitions give")
        return 0 if same else 1
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
