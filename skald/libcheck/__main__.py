"""python3 -m skald.libcheck --views DIR --lib typ=PATH --lib slow=PATH --lef PATH --out DIR
[--workers 2] [--damage] [--definitions DIR ...]"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from skald.kit import NoKit

from . import damage
from .check import run


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m skald.libcheck", description=__doc__)
    ap.add_argument("--views", required=True, help="views folder (python3 -m skald.views --out)")
    ap.add_argument("--lib", action="append", required=True, help="CORNER=PATH (repeat)")
    ap.add_argument("--lef", required=True)
    ap.add_argument("--out", required=True, help="run folder")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--damage", action="store_true", help="also check the damaged Liberty copies")
    ap.add_argument("--definitions", action="append", default=None,
                    help="folder of cell definitions (repeat; default cells/): which pins of a "
                         "dual-rail cell pair up, a pipeline stage's pins")
    a = ap.parse_args(argv)
    libs = {}
    for s in a.lib:
        k, _, p = s.partition("=")
        if not p:
            ap.error(f"--lib {s}: expected CORNER=PATH")
        libs[k] = Path(p)
    try:
        r = run(Path(a.views), libs, Path(a.lef), Path(a.out), a.workers, a.definitions)
    except (NoKit, FileNotFoundError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print("\n".join(r.lines))
    ok = r.ok
    if a.damage:
        for k, p in libs.items():
            outs = damage.run_damages(r.sims, p, Path(a.out) / f"damaged_{k}", Path(a.lef),
                                      workers=a.workers, control_problems=r.rows[k]["problems"])
            for o in outs:
                print(f"{k:<5} {o.line()}")
            ok = ok and all(o.ok for o in outs)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
