"""The kit's two DRC decks, each in a run mode of its own, through run_drc.py's own code.

    $PYTHON_EXE -m skald.drc_decks RUN_DRC_PY --path=X.gds --topcell=T --run_dir=D
        --no_density --density_thr=1 --main_mode=flat --maximal_mode=deep

run_drc.py runs the main deck (ihp-sg13g2.drc, table 'main') and then the maximal deck
(rule_decks/sg13g2_maximal.drc) in one run mode, --run_mode, for both.  This script loads
the kit's run_drc.py from the path given and does what its single-process run does,
with its own functions: the switches from its argument parser and
generate_klayout_switches, each deck through its run_check (one 'klayout -b -r' each,
the same switches, the same report and log names), then check_drc_results, which
merges the two reports into <layout>_<top>_full.lyrdb and gives the exit code (0
clean, 1 items); only --run_mode differs between the two decks.  A deck that fails
raises (run_check's check_call), so the script exits non-zero without a merged
report.  It runs in the kit's Python ($PYTHON_EXE) and imports nothing of Skald.
"""
from __future__ import annotations

import os
import sys

# run as a file, this folder comes first on the path, and its modules' names (array,
# ...) would shadow the standard library's
_HERE = os.path.dirname(os.path.realpath(__file__))
sys.path[:] = [p for p in sys.path if os.path.realpath(p or ".") != _HERE]

import importlib.util  # noqa: E402
import logging  # noqa: E402
from pathlib import Path  # noqa: E402

MODES = ("deep", "flat")


def main(argv: list[str]) -> int:
    if not argv:
        print("usage: drc_decks.py RUN_DRC_PY run_drc.py-options --main_mode=M --maximal_mode=M",
              file=sys.stderr)
        return 2
    script, rest = Path(argv[0]), argv[1:]
    modes = {}
    kept = []
    for a in rest:
        key, _, val = a.partition("=")
        if key in ("--main_mode", "--maximal_mode"):
            if val not in MODES:
                print(f"{key} must be one of {', '.join(MODES)}, not {val!r}", file=sys.stderr)
                return 2
            modes[key[2:]] = val
        elif key == "--run_mode":
            print("--run_mode is given per deck here (--main_mode, --maximal_mode)", file=sys.stderr)
            return 2
        else:
            kept.append(a)
    if sorted(modes) != ["main_mode", "maximal_mode"]:
        print("both --main_mode and --maximal_mode are needed", file=sys.stderr)
        return 2
    spec = importlib.util.spec_from_file_location("kit_run_drc", script)
    kit = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(kit)
    argv0 = sys.argv
    sys.argv = [str(script)] + kept           # the kit's parser reads sys.argv
    try:
        args = kit.parse_args()
    finally:
        sys.argv = argv0
    if args.table or args.antenna or args.antenna_only or args.density_only or not args.no_density \
            or args.disable_extra_rules or (args.mp or 1) != 1:
        print("drc_decks runs the main and the maximal deck with --no_density, one process: "
              "no --table, --antenna, --density_only, --disable_extra_rules or --mp", file=sys.stderr)
        return 2
    run_dir = Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    logging.basicConfig(level=logging.DEBUG, handlers=[logging.StreamHandler(sys.stdout)],
                        format="%(asctime)s | %(levelname)-7s | %(message)s", datefmt="%d-%b-%Y %H:%M:%S")
    logging.info(f"run modes: main deck {modes['main_mode']}, maximal deck {modes['maximal_mode']}")
    kit.check_klayout_version()
    layout = kit.check_layout_path(args.path)
    deck_dir = script.resolve().parent
    dbs = []
    for deck, table, mode in ((deck_dir / "ihp-sg13g2.drc", "main", modes["main_mode"]),
                              (deck_dir / "rule_decks" / "sg13g2_maximal.drc", "sg13g2_maximal",
                               modes["maximal_mode"])):
        args.run_mode = mode
        sw = kit.generate_klayout_switches(args, layout)
        dbs.append(kit.run_check(deck, [table], layout, run_dir, sw))
    return kit.check_drc_results(dbs, run_dir, layout, sw)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
