"""Every gate CI applies, each shown to fail just past its limit and to pass just inside.

    python3 -m skald.gates --views build/ci/views --out build/ci/gates [--no-tools]

GATES lists the gates (a gate: a check that can fail CI): what each one counts,
compares or tolerates, its limit, the CI steps that apply it, and the edges of its
limit.  The cases are committed data in tests/cases/gates/ (one table per kind of case,
each line a case with its expected verdict and the edge it tests), each run through the
very function the CI step uses.

The rule the coverage check (``coverage``) enforces on every registered gate:

* the gate declares its edges (Gate.edges): one for each side its limit has and each
  kind of figure, item or term it gates.  A tolerance: above and below, for each figure
  kind and regime (rel, abs), from its kinds and regimes; a count at 0: one item of each
  kind it counts; an equality: one byte or value changed; a verdict: each of its terms,
  failing alone (the terms of any gate but a tolerance);
* for each edge a case just past it, which must fail; for each edge that has a numeric
  limit (every edge of a tolerance; Gate.inside of a gate of another kind) also one just
  inside it, which must pass (each side of a limit is a limit of its own);
* a case just inside the limit, which must pass;
* a case whose input is removed or garbled (edge 'garbled'), which must fail: never a
  pass, never a count of zero;
* every case names a registered gate and the edge it tests: one of the gate's (a case
  that fails: just past it; one that passes: just inside it), 'inside' (a pass on no
  edge in particular) or 'garbled'; a pass case on 'garbled' or a fail case on 'inside'
  is a wrong case.

A gate that lacks a required case, a case of a gate that is not registered, a case on
an edge its gate does not declare, and a case with the wrong verdict (or, where the
case says so, the wrong count of items or the wrong reason) make the run fail.  Cases
that need the built views or the kit's tools (DRC, LVS, XOR, ngspice, the Hdl21 venv)
run with --views; --no-tools runs the others, and then judges the coverage of the gates
none of whose cases need them, and of a gate only some of whose edges need them
(Gate.tool_terms) on its other edges (the rest are listed as not judged).

Tables of one item among several (one corner, one cell type, one layer off, the rest
clean) give the edge of each case by its term column (a map here per table); the other
tables end each case line with its edge, or (a tolerance) give its kind, side and
regime.
"""
from __future__ import annotations

import argparse
import re
import shlex
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from .libcheck.tolerance import LIMITS, within as libcheck_within
from .spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gates"
INSIDE, GARBLED = "inside", "garbled"


class CaseError(ValueError):
    """A malformed case file: the message names the file and line."""


TIME_KINDS = ("delay", "transition")     # the figure kinds an absolute time floor governs


@dataclass(frozen=True)
class Gate:
    name: str
    kind: str            # count | tolerance | equality | verdict
    limit: str
    steps: str           # the CI steps that apply it
    cases: str           # case table(s) under tests/cases/gates/ (or another module's)
    kinds: tuple[str, ...] = ()     # a tolerance's figure kinds
    regimes: tuple[str, ...] = ()   # a tolerance's regimes (rel, abs); with both, abs governs
    #                                 the TIME_KINDS only (the others have no absolute floor)
    terms: tuple[str, ...] = ()     # a count's item kinds, an equality's changes, a verdict's terms
    tools: bool = False  # its cases need --views (the built views or the kit's tools)
    tool_terms: tuple[str, ...] = ()   # edges (of terms) whose cases alone need --views
    inside: tuple[str, ...] = ()    # the edges (of terms) that have a numeric limit: each needs a
    #                                 case just inside it that passes (a tolerance: every edge)

    @property
    def inside_edges(self) -> tuple[str, ...]:
        """The edges that need a passing case just inside them: a tolerance's every edge,
        another gate's edges with a numeric limit (``inside``)."""
        return self.edges if self.kind == "tolerance" else self.inside

    @property
    def edges(self) -> tuple[str, ...]:
        """The edges of its limit (the module doc): a tolerance's 'KIND SIDE (REGIME)' for
        each figure kind, side (above, below) and regime that governs it; else its terms."""
        if self.kind != "tolerance":
            return self.terms
        both = {"rel", "abs"} <= set(self.regimes)
        return tuple(f"{k} {side} ({reg})" for reg in self.regimes for k in self.kinds
                     if not (both and reg == "abs" and k not in TIME_KINDS) for side in ("above", "below"))


_LIB_KINDS = ("delay", "transition", "capacitance", "leakage", "power")
_SPEC = load_spec()


def _limit(key: str, unit: str = " %") -> str:
    """A spec.toml limit as a gate's text names it: '[table] key (value unit)'."""
    sec, _, k = key.partition(".")
    return f"spec.toml [{sec}] {k} ({_SPEC[sec][k]:g}{unit})"


# each of these layers has a case of its own in drc.tsv: one rule broken on it alone (fail,
# that rule's one item, the edge '1 item on LAYER' of gate drc-items) and just inside that
# rule (pass)
DRC_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2")
DRC_LAYER_EDGES = tuple(f"1 item on {la}" for la in DRC_LAYERS)

GATES: list[Gate] = [
    Gate("drc-items", "count", "0 items in the kit DRC report (run_drc.py --no_density), a whole report "
         "that agrees with the exit code (skald.drc.read_run); one rule broken on one layer gives that "
         "rule's items alone, on each of Activ, GatPoly, Metal1 and Metal2",
         "drc, drc-array, flow, gates", "drc.tsv (kit DRC runs: one rule on each of Activ, GatPoly, Metal1, "
         "Metal2), drc_run.tsv (reports read)",
         terms=("1 item",) + DRC_LAYER_EDGES, tool_terms=DRC_LAYER_EDGES),
    Gate("drc-log", "verdict", "the main and the maximal deck each left a log, every deck log says it "
         "completed, none mentions an exception (skald.drc.log_problems)",
         "drc, drc-array, flow", "logs.tsv", terms=("exception", "not completed", "deck log missing")),
    Gate("lvs-verdict", "count", "the kit LVS log says the netlists match (0 mismatches)",
         "lvs, flow, damage", "lvs.tsv (kit LVS runs), logs.tsv", terms=("mismatch",)),
    Gate("xor-equal", "count", "0 Skald cells equal to a kit cell (XOR Activ, GatPoly, Metal1), over "
         "more than 0 pairs", "xor", "xor.tsv (a kit cell's copy differing on each layer alone)",
         terms=("equal",), tools=True),
    Gate("liberty", "tolerance", "committed Liberty within 1 % of the regenerated value, or 0.5 ps "
         "for a time, at every built corner", "consistency, damage",
         "tolerance.tsv, lib_corners.tsv (one corner off)", _LIB_KINDS, ("rel", "abs")),
    Gate("resim", "tolerance", "one arc re-simulated within 5 % of its table or 2 ps, whichever "
         "is larger", "consistency", "tolerance.tsv", ("delay", "transition"), ("rel", "abs")),
    Gate("libcheck", "tolerance", "independent check: sim / Liberty inside skald.libcheck LIMITS ("
         + ", ".join(f"{k} {lo:g}-{hi:g}" for k, (lo, hi) in LIMITS.items()) + ")",
         "libcheck", "tolerance.tsv", ("delay", "transition", "capacitance", "leakage"), ("rel",)),
    Gate("tie-dc", "tolerance", "a tie's output within [dc] max_drop_mv of its rail under [dc] "
         "load_ua, either way (skald.dctest.tie_within), on a sound operating point, at every built "
         "corner (skald.dctest.corner_verdicts)", "dc", "tolerance.tsv, dc_corners.tsv (one corner off)",
         ("drop",), ("abs",)),
    Gate("libcheck-order", "verdict", "independent check: where the simulated rise and fall "
         "delays of an arc differ by " + _limit("libcheck.order_min_pct") + " of their mean or more, OpenSTA's are in the same "
         "order (skald.libcheck.tolerance.order_agrees)", "libcheck", "order.tsv",
         terms=("rise slower", "fall slower"), inside=("rise slower", "fall slower")),
    Gate("libcheck-settled", "verdict", "independent check: every output it reads as settled (the end of "
         "each step of a bench, each leakage state's outputs) at the Liberty logic's level: a 1 above "
         + _limit("libcheck.settled_high_pct") + " of VDD, a 0 below " + _limit("libcheck.settled_low_pct")
         + " of VDD (skald.libcheck.check.settled_problem)", "libcheck", "settled.tsv",
         terms=("high below", "low above")),
    Gate("libcheck-stage", "verdict", "independent check: a pipeline stage's Liberty logic gives "
         "the outputs its definition's [stage] gives on every move of its neighbours from reset "
         "and meets no statetable X there, and its timing groups are exactly the arcs of those "
         "moves with their senses (skald.libcheck.check.structure_problems)", "libcheck",
         "stage.tsv (Liberty cases in ../stage/)",
         terms=("x reached", "next state", "state function", "sense", "arc missing", "arc extra")),
    Gate("lef-equal", "equality", "committed LEF equals the regenerated one, byte for byte",
         "consistency", "equality.tsv", terms=("changed",)),
    Gate("verilog-equal", "equality", "committed Verilog equals the model written from the "
         "committed Liberty", "consistency", "equality.tsv", terms=("changed",)),
    Gate("stimulus", "equality", "extracted netlist equals the Verilog model at every sampled step",
         "postlayout", "stimulus.tsv", terms=("level", "unknown")),
    Gate("stimulus-cover", "count", "0 single-input changes from a reachable state that the "
         "stimulus never takes, 0 steps that change two inputs (skald.postlayout.missing_transitions)",
         "postlayout", "cover.tsv", terms=("missing", "two inputs")),
    Gate("array-pairs", "count", "0 ordered (cell, orientation) neighbour pairs missing from the "
         "abutment array, of more than 0 cells (skald.array.missing_pairs)", "drc-array", "cover.tsv",
         terms=("missing",)),
    Gate("cage", "count", "0 cage problems: both bars whole, posts on both edges on their "
         "supplies, no opening as wide as a Metal2 wire with its spacing (0.62 um)",
         "cage, flow, damage, gates", "cage.tsv", terms=("left opening", "right opening", "bar", "other supply"),
         tools=True, inside=("left opening", "right opening", "other supply")),
    Gate("spec", "equality", "every value in use equals spec.toml, and every spec.toml value is "
         "compared with something in use", "spec, flow",
         "../spec/cases.toml (one case per value, skald.spec.run_cases), and a garbled spec.toml here",
         terms=("value", "consumer")),
    Gate("sta-log", "verdict", "OpenSTA exits 0, prints no Error or Warning and reports an arrival time "
         "(a figure), at every built corner (skald.sta.corner_verdicts)", "sta, flow",
         "logs.tsv, sta_corners.tsv (one corner off)", terms=("error", "warning", "arrival", "exit")),
    Gate("ring-model", "verdict", "a ring's cycle time by the model within spec.toml [ring] "
         "max_model_error_pct of the ngspice ring, every K, corner and view; deadlock exactly where the "
         "model says (skald.ring.gate.judge)", "rings",
         "../ring/cases.toml (skald.ring.gate: just past and inside each side, one K of several, deadlock "
         "where the model predicts a cycle and back, garbled)",
         terms=("high", "low", "one k", "deadlock"), inside=("high", "low")),
    Gate("bench-bounds", "verdict", "the stage bench of the empty stage member on the schematic cells at "
         "typ: each kind's delay (mean of its rails) strictly between " + _limit("ring.bench_min_ps", " ps")
         + " and " + _limit("ring.bench_max_ps", " ps") + ", its two rails less than "
         + _limit("ring.bench_rail_diff_pct") + " of their mean apart (skald.ring.bench.bounds)", "rings", "bench.tsv",
         terms=("low", "high", "rails 0", "rails 1"), inside=("low", "high", "rails 0", "rails 1")),
    Gate("pin-tracks", "equality", "each input pair of a dual-rail or stage cell: the false pin on its "
         "declared edge track, the true pin on the other, Via2 landings on exactly the Metal3 tracks "
         "its stick program declares (skald.pinrel.declared_check)", "pinrel",
         "pin_tracks.tsv (LEF cases in ../pinrel/)",
         terms=("top above", "top below", "bottom above", "bottom below", "ranges differ", "glide",
          "side", "pin missing"), inside=("top above", "top below", "bottom above", "bottom below")),
    Gate("half-structure", "equality", "each half-gate cell: prBoundary 0 .. W with W = 2 x the "
         "generator's axis, 4 jumpers per crossing pair (skald.mirror.half_structure)", "mirror",
         "half.tsv (sticks in ../half/)",
         terms=("boundary wide", "boundary narrow", "jumpers more", "jumpers fewer"),
         inside=("boundary wide", "boundary narrow", "jumpers more", "jumpers fewer")),
    Gate("c-driver", "count", "each C-element's extraction: one driver node per output, each "
         "carrying capacitance above zero (skald.views.driver_node)", "views",
         "driver.tsv (netlists in ../pex/)", terms=("no capacitance", "no driver", "two drivers", "shared driver")),
    Gate("family-programs", "equality", "each template family: every pair of members once, each "
         "pair's listed differences exactly the sites where their stick programs differ, at "
         "least one (skald.family.program_differences)", "family", "family.tsv (sticks in ../family/)",
         terms=("site extra", "site missing", "pair missing", "no difference")),
    Gate("mirror-xor", "equality", "each half-gate cell XOR its mirror about the prBoundary's centre line: "
         "exactly the generator's allowed boxes (crossing jumpers on GatPoly, one-sided programming vias "
         "on Via1) and their images, each wholly a difference, nothing else on any drawn layer "
         "(skald.mirror.mirror_check)", "mirror", "mirror.tsv (sticks in ../half/)",
         terms=("difference not allowed", "allowed not whole")),
    Gate("family-xor", "equality", "each pair of a template's members XORed on every drawn layer: only "
         "the Via1 of the sites programmed in one and not the other, each wholly a difference; each "
         "member's Via1 on the sites exactly its program (skald.family.family_check)", "family",
         "family_xor.tsv (sticks in ../family/)", terms=("difference not allowed", "via not whole")),
    Gate("pin-relation", "equality", "each input pair of a dual-rail or stage cell: false pin = true pin "
         "translated by v, = its mirror moved by v_y, each pin its own mirror image, v on the routing "
         "grid, a Via2 landing on a Metal3 track that both relations map (skald.pinrel.check_lef)",
         "pinrel", "pin_relation.tsv (LEF cases in ../pinrel/)", terms=("positive step", "negative step")),
    Gate("edge-inputs", "equality", "every input pin Metal2 alone, each strip M2_W (0.20 um) wide and "
         "centred on the edge track x = 0.48 um or W - 0.48 um (skald.pinrel.edge_inputs)", "pinrel",
         "edge_inputs.tsv (LEF cases in ../edge_inputs/)", terms=("right or wider", "left or narrower"),
         inside=("right or wider", "left or narrower")),
    Gate("ring-hold", "tolerance", "each output of a stage whose rail holds: its DC operating point within "
         + _limit("ring.hold_pct") + " of VDD of the value it holds, either way; no value or no number fails "
         "(skald.ring.hold.judge)", "rings",
         "hold.tsv", ("held 0", "held 1"), ("rel",)),
    Gate("ring-diffusion", "tolerance", "each net between the stages of a flat ring extraction: drain and "
         "source diffusion, area and perimeter, within " + _limit("ring.diffusion_tolerance_pct") + " "
         "of the stage cells' own on the pins it joins "
         "(skald.ring.netlists.diffusion_problems)", "rings", "diffusion.tsv (a ring written flat from "
         "the ring members' schematic netlists)", ("area", "perimeter"), ("rel",)),
    Gate("block-paths", "count", "0 cell types with timing arcs (class logic) lacking exactly one "
         "through-report of OpenSTA on the routed block with a path through an instance of the type "
         "and an arrival time (skald.flow.through_problems)", "flow",
         "paths.tsv (report paths_base.txt), block_paths.tsv (each cell type taken out alone)",
         terms=("report count", "no path")),
    Gate("block-cells", "count", "0 logic, tie or tap cells without an instance in the routed block's "
         "final ODB, merged GDS or CDL; 0 masters no definition names in the ODB and the CDL "
         "(skald.flow.block_problems)", "flow", "block_cells.tsv", terms=("no instance", "foreign master")),
    Gate("postlayout", "verdict", "a cell's post-layout verdict at every built corner "
         "(skald.postlayout.corner_verdict): the extracted netlist equal to the Verilog model at every "
         "step, and a dual-rail cell's schematic symmetry: an arc's codes within "
         + _limit("symmetry.codes_pct") + " of the smallest, an arc and its rail-swapped image within "
         + _limit("symmetry.mirror_dual_pct") + " of the smaller for a dual-rail cell, "
         + _limit("symmetry.mirror_stage_pct") + " for a stage (skald.postlayout.schematic_symmetry)",
         "postlayout",
         "post_corners.tsv (one corner off, base post_base.json: a dual-rail cell), post_stage_corners.tsv "
         "(the stage's mirror limit, base post_base_stage.json: a pipeline stage)",
         terms=("stimulus", "codes", "mirror-arc", "mirror-image"), inside=("codes", "mirror-arc", "mirror-image")),
    Gate("lef-pins", "count", "0 problems of a LEF against the layout: each signal pin exactly its "
         "drawn pin shapes, each supply RECT on its net's metal, every labelled pin in the LEF and "
         "back, all other metal under OBS and none over a pin, the Metal2 blanket OBS whole, SIZE the "
         "prBoundary (skald.lef.check_pins_on_shapes)", "consistency, damage",
         "lef.tsv (cells drawn from cells/*.stick)",
         terms=("signal moved", "signal grown", "signal shrunk", "supply off metal", "pin missing", "pin extra",
          "obs missing", "obs over pin", "blanket", "size")),
    Gate("nodevice", "verdict", "a cell with no devices: no GatPoly over Activ, nets VDD and VSS both "
         "there and apart, traced through Activ, GatPoly, Cont, Metal1, Via1, Metal2 (skald.nodevice.check)",
         "lvs", "layout.tsv (cells drawn from cells/*.stick)", terms=("transistor", "short", "no VDD", "no VSS")),
    Gate("ties", "verdict", "every tie of a cell the right diffusion in the right well on its own supply, "
         "VDD and VSS each tied; a tap cell's ties reaching TIE_P_TOP and TIE_N_BOT with a contact "
         "beyond the rail tap (skald.ties.check)", "lvs", "layout.tsv (cells drawn from cells/*.stick)",
         terms=("well tie P+", "substrate tie N+", "across the NWell", "no well tie", "no substrate tie",
          "tap reach VSS", "tap reach VDD", "tap contact")),
    Gate("hdl-snapshot", "equality", "hdl/cells.json equals what the Hdl21 modules give, and the fallback "
         "writer and Hdl21's own netlister agree with them on every cell (hdl/netlist.py --check, "
         "skald.ci.netlist_snapshot)", "hdl", "snapshot.tsv (copies of hdl/cells.json)", terms=("changed",),
         tools=True),
    Gate("char-level", "tolerance", "every output level the characterizer reads (an arc's start, each "
         "walk step, each state of a state walk, the leakage points, a tie) within "
         + _limit("char.level_margin_pct") + " of VDD of the logic's level (skald.char.characterize.level_problem)", "views, postlayout",
         "tolerance.tsv", ("low", "high"), ("abs",)),
    Gate("char-walk", "verdict", "the loaded walk reads every output at " + _limit("char.walk_check_pct") + " of each step, "
         "and an output not at its level there stops the characterization "
         "(skald.char.characterize.Characterizer._walk_caps)", "views, postlayout",
         "walk.tsv (a behavioural cell in walk_cell.spice)", terms=("rise late", "fall late"), tools=True,
         inside=("rise late", "fall late")),
    # --- step checks (i19-gA)
    Gate("lef-count", "count", "as many MACROs in the library LEF as cells drawn, a LEF with no MACRO a "
         "problem (skald.ci.lef_count_problem)", "views", "steps_a.tsv", terms=("fewer in the LEF", "more in the LEF")),
    Gate("extraction", "equality", "each cell's Magic extraction against its schematic: each device kind's "
         "count, W and L equal to 0.1 nm (skald.pex.device_problems, its rounding to 0.1 nm a bare number "
         "of skald.pex._nm), and parasitic caps not all zero (skald.pex.check), through "
         "skald.ci.cell_extraction_problems", "views", "steps_a.tsv (netlists in steps_a/, ../pex/)",
         terms=("kind", "count more", "count fewer", "W", "L", "caps")),
    Gate("drawing", "verdict", "each cell's drawing against its stick file (skald.drawcheck.check_stick, "
         "problems): whole sites of SITE_W (480 nm), a transistor exactly where the stick has a device, "
         "Metal2 spacing M2_SPACE (210 nm), no Metal1 notch under M1_SPACE (180 nm), no box of zero "
         "area, each 'match' at equal pitches", "views", "steps_a.tsv (sticks in ../drawing/, ../match/)",
         terms=("width", "transistor", "Metal2 space", "notch", "zero box", "match pitch")),
    Gate("dual-match", "verdict", "every dual-rail cell's stick holds a 'match' line, and there is a "
         "dual-rail cell (skald.ci.unmatched_duals)", "views", "steps_a.tsv (sticks in ../match/)",
         terms=("no match", "no cell")),
    Gate("driver-fit", "verdict", "the recorded driver edges of each corner: rise and fall edges in order "
         "of their 20-80 % time, a recorded edge strictly within FIT (1.15) times of each table slew from "
         "FIT_FROM_NS (0.05 ns) up and within FAST_FIT (2.1) below it, either way, each edge's tail past "
         "TAIL_SLEWS (1.5) slews (skald.char.driver.recording_problems)", "char", "steps_a.tsv",
         terms=("fit above", "fit below", "fast fit above", "fast fit below", "tail", "order", "no edge")),
    Gate("code-spread", "verdict", "a member whose logic has an arc two codes switch: a spread line from "
         "its characterization, which holds that arc's codes (skald.ci.code_spread, skald.spread.json_line)",
         "char", "steps_a.tsv (base steps_a/spread_base.json)", terms=("no codes", "one code")),
    Gate("cage-defined", "count", "0 cells of the definitions whose cage the library check did not check, "
         "of more than 0 (skald.ci.cage_library)", "cage", "steps_a.tsv (sticks in ../drawing/)",
         terms=("not checked", "no definitions")),
    Gate("swing-kinds", "verdict", "every device of every schematic one of the kit's low-voltage MOSFETs "
         "(skald.ci.MOS_KINDS: no swing test applies), at least one device (skald.ci.device_kind_problems)",
         "lvs", "steps_a.tsv (CDL text in the case)", terms=("other kind", "no device")),
    Gate("dc-controls", "verdict", "each tie's controls fail: its output device removed (run not ok, an "
         "operating point in trouble, output not within [dc] max_drop_mv of its rail), LOAD_PAST (20) times "
         "its load (output not within the limit, either way) (skald.ci.removed_caught, load_past_caught)",
         "dc", "steps_a.tsv (run results in the case)",
         terms=("removed ok", "removed op sound", "removed within", "load within above", "load within below")),
    Gate("compare-check", "tolerance", "every figure of the kit comparison report against plain decks: "
         "delays and transitions within SIM_REL (3 %) or SIM_ABS_PS (0.5 ps), whichever is larger, "
         "capacitance within SIM_REL (3 %), leakage within LEAK_REL (1 %), the ends included "
         "(skald.compare_check.near)", "compare", "steps_a.tsv",
         ("delay", "capacitance", "leakage"), ("rel", "abs")),
    Gate("compare-interp", "tolerance", "the kit Liberty's figures of the comparison report within "
         "INTERP_REL (1e-4) of the table interpolated bilinearly, or 1e-3 ps, whichever is larger "
         "(skald.compare_check.near)", "compare", "steps_a.tsv", ("delay",), ("rel", "abs")),
    Gate("nokit", "verdict", "drc, lvs and pex with an empty PDK_ROOT: an exit other than 0 and a line "
         "that says nokit (skald.ci.says_nokit)", "nokit", "steps_a.tsv (exits and outputs in the case)",
         terms=("exit 0", "no nokit")),
    Gate("kit-tools", "verdict", "the kit found under PDK_ROOT (skald.kit.pdk_root), every tool of "
         "skald.ci.TOOL_VERSIONS on PATH, FLOW_HOME a folder, Python 3.11 (skald.ci.kit_problems), each "
         "tool's version query answering a line (skald.ci.version_answer)", "kit", "steps_a.tsv",
         terms=("no kit", "tool missing", "no FLOW_HOME", "python", "no version")),
    # --- step checks (i19-gB)
    Gate("balance-settle", "verdict", "each output rail the balance and Monte Carlo benches read (steps "
         "balance): within " + _limit("balance.level_tol_pct") + " of VDD of its rail, moved "
         "less than " + _limit("balance.still_tol_pct") + " of VDD over the last quarter step, at the logic's level "
         "(skald.balance.settle_problem)", "balance", "steps_b.tsv",
         terms=("low level", "high level", "moved up", "moved down", "wrong level"),
         inside=("low level", "high level", "moved up", "moved down")),
    Gate("fo4-settle", "verdict", "the FO4 chain's middle stage (step rings): every measurement a number, "
         "its output within " + _limit("fo4.settle_pct") + " of VDD of a rail at each "
         "read, switching once per period, each delay above 0 (skald.fo4.judge)", "rings", "steps_b.tsv",
         terms=("off low rail", "off high rail", "no switch", "delay"),
         inside=("off low rail", "off high rail", "delay")),
    Gate("flow-sta-inputs", "verdict", "the routed block's STA runs on the routed design's SDC and SPEF, "
         "the SPEF with a net's parasitics (a *D_NET section), never without (skald.flow.sta_inputs)",
         "flow", "steps_b.tsv", terms=("no sdc", "no spef", "no parasitics")),
    Gate("flow-log", "count", "0 make stages of the flow without an ORFS log giving an elapsed time "
         "(skald.flow.stage_log_problems on skald.flow.stage_seconds)", "flow", "steps_b.tsv",
         terms=("stage lacking",)),
    Gate("unit-judge", "verdict", "the unit step's verdict from pytest's JUnit report: every failing "
         "case a row of UNMET.md, every such row a case that ran and failed, no case skipped "
         "(skald.inventory.judge_cases)", "unit", "steps_b.tsv",
         terms=("failed unlisted", "listed passes", "listed not run", "skipped")),
]

# figure kind -> the Liberty compare's number class (skald.liberty._kind)
_LIB_KIND = {"delay": "time", "transition": "time", "capacitance": "cap", "leakage": "other",
             "power": "other"}


@dataclass
class Result:
    gate: str
    case: str
    expect: str        # pass | fail
    passed: bool       # what the gate said
    detail: str = ""
    edge: str = ""     # the edge of the gate's limit the case tests: Gate.edges, 'inside' or 'garbled'
    count_ok: bool = True   # a count case found exactly the number of items it plants
    reason_ok: bool = True  # a failing case failed for the reason it names
    key: tuple = ()         # (gate, kind, regime, side, expect) of a tolerance case, where
    #                         a reader gives that rather than its edge (edge_of)

    def edge_of(self) -> str:
        """The edge the case tests: ``edge``, or a tolerance case's from its ``key``."""
        if self.edge or len(self.key) != 5:
            return self.edge
        _, kind, regime, side, _ = self.key
        return f"{kind} {side} ({regime})"

    @property
    def ok(self) -> bool:
        return self.count_ok and self.reason_ok and self.passed == (self.expect == "pass")

    def line(self) -> str:
        got = "pass" if self.passed else "fail"
        mark = "ok " if self.ok else "BAD"
        return f"{mark} {self.gate:<15} {self.case:<52} [{self.edge_of() or '-'}] expect {self.expect}, " \
               f"gate says {got}" + (f": {self.detail}" if self.detail else "")


@dataclass
class Report:
    results: list[Result] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)
    not_judged: list[str] = field(default_factory=list)   # gates whose cases need the tools

    @property
    def ok(self) -> bool:
        return not self.problems and all(r.ok for r in self.results)

    def lines(self) -> list[str]:
        out = [f"{g.name:<15} {g.kind:<9} {g.limit} [steps: {g.steps}; cases: {g.cases}; edges: "
               f"{', '.join(g.edges)}]" for g in GATES]
        out += [""] + [r.line() for r in self.results]
        if self.not_judged:
            out.append("not run (their cases need --views): " + ", ".join(self.not_judged))
        out += [f"PROBLEM {p}" for p in self.problems]
        n_bad = sum(not r.ok for r in self.results)
        out.append(f"{len(self.results)} cases, {n_bad} with the wrong verdict, "
                   f"{len(self.problems)} problem(s)")
        return out


def _raised(e: BaseException) -> str:
    """A check that raised: CI's step fails on it, so the gate's verdict is a fail."""
    return f"raised {type(e).__name__}: {e}"


def _says(r: Result, says: str, problems: list[str] | None = None) -> Result:
    """A failing case that names its reason ('-': none named) must fail for it: a word of
    its detail, or of any of ``problems`` where given."""
    text = " ".join([r.detail] + (problems or []))
    if says != "-" and not r.passed and says.lower() not in text.lower():
        r.reason_ok = False
        r.detail += f" -- WRONG REASON (want {says!r})"
    return r


# ------------------------------------------------------------------ case tables
def read_table(path: Path, ncols: int) -> list[tuple[int, list[str]]]:
    """(line number, fields) of each case line; '#' lines and blank lines skipped."""
    rows = []
    for n, raw in enumerate(Path(path).read_text().splitlines(), 1):
        if not raw.strip() or raw.lstrip().startswith("#"):
            continue
        try:
            f = shlex.split(raw)
        except ValueError as e:
            raise CaseError(f"{path}:{n}: {e}")
        if len(f) != ncols:
            raise CaseError(f"{path}:{n}: expected {ncols} fields, found {len(f)}")
        if not any(x in ("pass", "fail") for x in f[-3:]):
            raise CaseError(f"{path}:{n}: the expected verdict must be 'pass' or 'fail'")
        rows.append((n, f))
    if not rows:
        raise CaseError(f"{path}: no cases")
    return rows


def _replace_once(text: str, old: str, new: str, where: str, numeric: bool = False) -> str:
    pat = (r"(?<![\d.])" + re.escape(old) + r"(?![\d])") if numeric else re.escape(old)
    hits = list(re.finditer(pat, text))
    if len(hits) != 1:
        raise CaseError(f"{where}: {old!r} occurs {len(hits)} times in the base, not once")
    m = hits[0]
    return text[:m.start()] + new + text[m.end():]


def _edit_text(text: str, old: str, new: str, where: str) -> str:
    """A case's edit of a base text: '-' leaves it as it is; '*' replaces the whole text
    by ``new``; 're:PATTERN' replaces the one match of the regular expression (DOTALL,
    MULTILINE; groups as \1 in ``new``); anything else replaces the one occurrence of
    ``old``.  '\n' in either is a new line."""
    old, new = old.replace("\\n", "\n"), new.replace("\\n", "\n")
    if old == "-":
        return text
    if old == "*":
        return new
    if old.startswith("re:"):
        pat = re.compile(old[3:], re.S | re.M)
        hits = list(pat.finditer(text))
        if len(hits) != 1:
            raise CaseError(f"{where}: /{old[3:]}/ matches {len(hits)} times in the base, not once")
        m = hits[0]
        return text[:m.start()] + m.expand(new) + text[m.end():]
    return _replace_once(text, old, new, where)


# ------------------------------------------------------------------ tolerance gates
def tolerance_cases(path: Path = CASES / "tolerance.tsv") -> list[Result]:
    """The tolerance gates' cases: a reference and a candidate figure; side 'garbled'
    (kind and regime '-') gives the gate a candidate that is not a figure."""
    from .char.characterize import level_problem
    from .char.corners import CORNERS
    from .liberty import compare_files
    from .postlayout import resim_within
    base = CASES / "liberty_base.lib"
    out = []
    with tempfile.TemporaryDirectory() as tmp:
        for n, (gate, kind, side, regime, ref, cand, expect) in read_table(path, 7):
            where = f"{path.name}:{n}"
            name = f"{kind} {side} {regime}: {ref} -> {cand}"
            garbled = side == GARBLED
            if not garbled and (side not in ("above", "below") or regime not in ("rel", "abs")):
                raise CaseError(f"{where}: side must be above, below or garbled, regime rel or abs")

            def num(v):
                try:
                    return float(v)
                except ValueError:
                    if garbled:
                        return v        # a word where a figure belongs: the gate's to refuse
                    raise CaseError(f"{where}: {v!r} is not a number") from None
            try:
                if gate == "liberty":
                    if not garbled and kind not in _LIB_KIND:
                        raise CaseError(f"{where}: unknown figure kind {kind!r}")
                    f = Path(tmp) / f"case_{n}.lib"
                    f.write_text(_replace_once(base.read_text(), ref, cand, where, numeric=True))
                    diffs = compare_files(f, base)
                    res = Result(gate, name, expect, not diffs, diffs[0] if diffs else "")
                elif gate == "resim":
                    res = Result(gate, name, expect, resim_within(num(cand), num(ref)))
                elif gate == "libcheck":
                    res = Result(gate, name, expect, libcheck_within(kind if not garbled else "delay",
                                                                     num(cand), num(ref)))
                elif gate == "tie-dc":
                    from .dctest import tie_within
                    # reference = the limit (mV); candidate = the output's distance from its
                    # rail, positive towards the other rail ('above'), negative beyond it ('below')
                    res = Result(gate, name, expect, tie_within(num(cand), num(ref)))
                elif gate == "char-level":
                    # reference = the logic's level (0 or 1); candidate = the output in volts
                    # ('-': no figure), at the typ corner's VDD
                    want = int(ref) if ref in ("0", "1") else ref
                    why = level_problem(None if cand == "-" else num(cand), want, CORNERS["typ"].voltage)
                    res = Result(gate, name, expect, why is None, why or "")
                else:
                    res = Result(gate, name, expect, False, f"unknown gate {gate!r}")
            except CaseError:
                raise
            except Exception as e:           # the gate's function raised: CI's step fails
                if not garbled:
                    raise
                res = Result(gate, name, expect, False, _raised(e))
            res.edge = GARBLED if garbled else f"{kind} {side} ({regime})"
            out.append(res)
    return out


def coverage(results: list[Result], gates: list[Gate] | None = None, judged: set[str] | None = None,
             tools: bool = True) -> list[str]:
    """The registry's demands (the module doc) on ``results``: for each gate of ``gates``
    (every registered one by default) whose name is in ``judged`` (all of them by
    default), a failing case on each edge, a passing one on each edge with a numeric limit
    (Gate.inside_edges), a
    passing case, a garbled case; every result of a registered gate, on an edge of it.
    ``tools`` False: the results hold no case that needs --views, and a judged gate's
    tool_terms are not demanded (the run lists them as not judged)."""
    gates = GATES if gates is None else gates
    by = {g.name: g for g in gates}
    judged = set(by) if judged is None else judged
    probs = []
    for gate in sorted({r.gate for r in results} - set(by)):
        probs.append(f"a case table lists gate {gate}, which is not registered")
    for r in results:
        g = by.get(r.gate)
        if g is None:
            continue
        e = r.edge_of()
        if e not in g.edges + (INSIDE, GARBLED):
            probs.append(f"gate {g.name}: case {r.case!r} is on edge {e!r}, which the gate does "
                         f"not declare ({', '.join(g.edges)}, inside, garbled)")
        elif (e, r.expect) in ((INSIDE, "fail"), (GARBLED, "pass")):
            probs.append(f"gate {g.name}: case {r.case!r} on edge {e} expects {r.expect}")
    for g in gates:
        if g.name not in judged:
            continue
        if not g.edges:
            probs.append(f"gate {g.name}: declares no edges")
        for e in set(g.inside) - set(g.edges):
            probs.append(f"gate {g.name}: its edge {e!r} with a numeric limit is not one of its edges")
        have = {(r.edge_of(), r.expect) for r in results if r.gate == g.name}
        for e in g.edges:
            if not tools and e in g.tool_terms:
                continue
            if (e, "fail") not in have:
                probs.append(f"gate {g.name}: no fail case for {e}")
            if e in g.inside_edges and (e, "pass") not in have:
                probs.append(f"gate {g.name}: no pass case for {e}")
        if not any(x == "pass" for _, x in have):
            probs.append(f"gate {g.name}: no pass case (just inside its limit)")
        if (GARBLED, "fail") not in have:
            probs.append(f"gate {g.name}: no case with its input removed or garbled")
    return probs


# ------------------------------------------------------------------ equality and verdict gates
def equal_text(committed: str, regenerated: str) -> list[str]:
    """The equality gate: [] when the texts are equal, else where they first differ."""
    if committed == regenerated:
        return []
    a, b = committed.splitlines(), regenerated.splitlines()
    for i, (x, y) in enumerate(zip(a, b), 1):
        if x != y:
            return [f"line {i}: {x.strip()!r} vs {y.strip()!r}"]
    if len(a) != len(b):
        return [f"{len(a)} lines vs {len(b)}"]
    return ["the texts differ in line endings or trailing bytes"]


def equality_cases(path: Path = CASES / "equality.tsv") -> list[Result]:
    """The committed file against its regenerated base, the base edited once (_edit_text;
    '*' with an empty new text: the committed file empty)."""
    out = []
    for n, (gate, base, old, new, expect, edge) in read_table(path, 6):
        text = (CASES / base).read_bytes().decode()
        cand = _edit_text(text, old, new, f"{path.name}:{n}")
        d = equal_text(cand, text)
        out.append(Result(f"{gate}-equal", f"{old!r} -> {new!r}", expect, not d, d[0] if d else "", edge))
    return out


def stimulus_cases(path: Path = CASES / "stimulus.tsv") -> list[Result]:
    from .char.stimulus import compare_sequences
    out = []
    for n, (exp_s, got_s, expect, edge) in read_table(path, 4):
        e = [(float(k), v) for k, v in enumerate(exp_s.split())]
        g = [(float(k), v) for k, v in enumerate(got_s.split())]
        ok, msg = compare_sequences(e, g)
        out.append(Result("stimulus", f"{exp_s} vs {got_s}", expect, ok, "" if ok else msg, edge))
    return out


def cover_cases(path: Path = CASES / "cover.tsv") -> list[Result]:
    """Coverage counts: a stimulus file against a cell's logic; an abutment row plan.
    A case whose input cannot be read (want '-') must fail with the reason, never count 0."""
    from . import cells as D
    from .array import missing_pairs, pair_circuit, row_plan
    from .char.stimulus import read_stimulus
    from .postlayout import missing_transitions
    out = []
    for n, (gate, cell, what, want, expect, edge) in read_table(path, 6):
        where = f"{path.name}:{n}"
        found, why = None, ""
        try:
            if gate == "stimulus-cover":
                _, steps = read_stimulus(ROOT / what)
                gaps = missing_transitions(D.load(cell).logic(), [v for _, v in steps])
                found, why = len(gaps), "; ".join(gaps[:2])
            elif gate == "array-pairs":
                names = [] if cell == "-" else cell.split(",")
                seq = pair_circuit(names)
                # 'plan R' is the array's plan with rows of R cells; 'cut R' drops the
                # overlap of one cell between rows (the fault the plan guards against)
                kind, r = what.split()
                rows = row_plan(seq, int(r)) if kind == "plan" else \
                    [seq[i:i + int(r)] for i in range(0, len(seq), int(r))]
                gaps = missing_pairs(seq, rows)
                found, why = len(gaps), ", ".join(map(str, gaps[:2]))
            else:
                out.append(Result(gate, f"{cell} {what}", expect, False, f"unknown gate {gate!r}", edge))
                continue
        except (ValueError, OSError) as e:
            why = _raised(e)
        count_ok = (found is None) if want == "-" else found == int(want)
        out.append(Result(gate, f"{cell} {what} ({found} missing, want {want})", expect, found == 0,
                          why, edge, count_ok=count_ok))
    return out


def order_cases(path: Path = CASES / "order.tsv") -> list[Result]:
    from .libcheck.tolerance import order_agrees
    out = []
    for n, (sr, sf, tr, tf, expect, edge) in read_table(path, 6):
        ok = order_agrees(float(sr), float(sf), float(tr), float(tf))
        out.append(Result("libcheck-order", f"sim rise {sr} fall {sf}, STA rise {tr} fall {tf}", expect, ok,
                          edge=edge))
    return out


def settled_cases(path: Path = CASES / "settled.tsv") -> list[Result]:
    """The settled levels of the independent check (skald.libcheck.check.settled_problem):
    the logic's level ('-': none) and the output in volts ('-': no figure; a word:
    unreadable), at the typ corner's VDD."""
    from .char.corners import CORNERS
    from .libcheck.check import settled_problem
    vdd = CORNERS["typ"].voltage
    out = []
    for n, (want, volts, expect, edge) in read_table(path, 4):
        lvl = int(want) if want in ("0", "1") else None
        if lvl is None and want != "-":
            raise CaseError(f"{path.name}:{n}: the logic's level must be 0, 1 or '-', not {want!r}")
        try:
            v = None if volts == "-" else float(volts)
        except ValueError:
            v = volts            # a word where a figure belongs: the gate's to refuse
        try:
            why = settled_problem(v, lvl, vdd)
        except Exception as e:    # the gate's function raised: the libcheck step fails
            why = _raised(e)
        out.append(Result("libcheck-settled", f"level {want}, output {volts} V (VDD {vdd:g} V)", expect,
                          why is None, why or "", edge))
    return out


def stage_cases(path: Path = CASES / "stage.tsv") -> list[Result]:
    """Liberty files of pipeline stages written for the tests (tests/cases/stage/, not by
    the characterizer), judged against the stage definitions in cells/."""
    from .libcheck.check import structure_problems
    defs = [ROOT / "cells"]
    out = []
    for n, (case, expect, edge) in read_table(path, 3):
        src = ROOT / "tests" / "cases" / "stage" / case
        if not src.is_file():
            raise CaseError(f"{path}:{n}: no case {src}")
        probs = structure_problems(src, defs)
        out.append(Result("libcheck-stage", case, expect, not probs, probs[0] if probs else "", edge))
    return out


# the ring gate's case kinds (skald.ring.gate.CASE_KINDS) -> the edges of gate ring-model
_RING_EDGES = {"past-high": "high", "inside-high": "high", "past-low": "low", "inside-low": "low",
               "one-k-of-several": "one k", "deadlock": "deadlock", "garbled": GARBLED}


def ring_cases(path: Path | None = None) -> list[Result]:
    """The ring gate's committed cases (tests/cases/ring/cases.toml) through skald.ring.gate."""
    from .ring import gate as RG
    try:
        res = RG.case_results(path or RG.CASES)
    except RG.CaseError as e:
        raise CaseError(str(e)) from None
    out = []
    for r in res:
        if r.kind not in _RING_EDGES:
            raise CaseError(f"{path or RG.CASES}: case {r.name!r}: kind {r.kind!r} has no edge here")
        # right: the expected verdict and, for the 'just' kinds, just past or inside the limit
        res_ = Result("ring-model", f"{r.kind}: {r.name}", r.expect, r.passed, r.detail, _RING_EDGES[r.kind])
        if r.passed == (r.expect == "pass") and not r.right:
            res_.reason_ok = False
            res_.detail += " -- NOT JUST PAST OR INSIDE"
        out.append(res_)
    return out


def log_cases(path: Path = CASES / "logs.tsv") -> list[Result]:
    from .drc import log_problems
    from .lvs import verdict
    from .sta import log_problems as sta_problems
    out = []
    for n, (gate, case, expect, edge) in read_table(path, 4):
        src = CASES / "logs" / case
        if not src.exists():
            raise CaseError(f"{path}:{n}: no case {src}")
        if gate == "drc-log":
            with tempfile.TemporaryDirectory() as tmp:
                for f in src.glob("*.log.txt"):
                    shutil.copyfile(f, Path(tmp) / f.name[:-len(".txt")])
                probs = log_problems(Path(tmp))
            out.append(Result(gate, case, expect, not probs, "; ".join(probs), edge))
        elif gate == "lvs-verdict":
            ok, detail = verdict(src.read_text())
            out.append(Result(gate, f"log {case}", expect, ok, detail, edge))
        elif gate == "sta-log":
            probs = sta_problems(src.read_text())
            out.append(Result(gate, case, expect, not probs, "; ".join(probs), edge))
        else:
            out.append(Result(gate, case, expect, False, f"unknown gate {gate!r}", edge))
    return out


def spec_cases() -> list[Result]:
    """The spec gate: the committed one-value cases of tests/cases/spec/cases.toml as the
    spec step runs them (skald.spec.run_cases: the unchanged spec.toml clean, each changed
    value or consumer caught), and a copy of spec.toml cut short (garbled), which the
    check must refuse."""
    from .spec import SpecError, check, run_cases, SPEC_PATH
    out = []
    for line in run_cases():
        caught = line.endswith(")") and ": caught (" in line
        if line.startswith("spec baseline"):
            out.append(Result("spec", line.split(":")[0], "pass", line.endswith(": clean"), line, INSIDE))
        elif line.startswith("spec case "):
            head, _, rest = line.partition(": caught (" if caught else ": MISSED")
            edge = "consumer" if " -> " in head else "value"
            out.append(Result("spec", head[len("spec case "):], "fail", not caught,
                              rest.rstrip(")") if caught else line, edge))
        else:
            raise CaseError(f"skald.spec.run_cases: an unread line {line!r}")
    text = SPEC_PATH.read_text()
    with tempfile.TemporaryDirectory() as tmp:
        cut = Path(tmp) / "spec.toml"
        cut.write_text(text[:len(text) // 2])
        try:
            probs = check(ROOT, cut)
            out.append(Result("spec", "spec.toml cut at half its length", "fail", not probs,
                              probs[0] if probs else "", GARBLED))
        except SpecError as e:
            out.append(Result("spec", "spec.toml cut at half its length", "fail", False, _raised(e), GARBLED))
    return out


# ------------------------------------------------------------------ the steps' gates on library cells
BENCH_BASE_PS = 100.0      # bench.tsv: every delay not replaced by a case, both rails


def bench_cases(path: Path = CASES / "bench.tsv") -> list[Result]:
    """The stage bench's bounds: equal rails of BENCH_BASE_PS with one kind's rails
    replaced ('-': left out; a word: unreadable)."""
    from .ring.bench import KINDS, bounds
    out = []
    for n, (name, kind, r0, r1, expect, edge) in read_table(path, 6):
        if kind not in KINDS:
            raise CaseError(f"{path.name}:{n}: unknown kind {kind!r} (kinds: {', '.join(KINDS)})")
        rails = {(k, r): BENCH_BASE_PS for k in KINDS for r in (0, 1)}
        for r, v in ((0, r0), (1, r1)):
            if v == "-":
                del rails[(kind, r)]
                continue
            try:
                rails[(kind, r)] = float(v)
            except ValueError:
                rails[(kind, r)] = v
        ok, lines = bounds(rails, f"case {name}")
        out.append(Result("bench-bounds", f"{name}: {kind} rails {r0}/{r1} ps", expect, ok,
                          lines[0] if ok else "; ".join(lines[1:]) or lines[0], edge))
    return out


def _declared(text: str, where: str) -> dict:
    """'PIN:SIDE:LO-HI ...' ('-' for no tracks) -> {pin: (side, (lo, hi) or None)}."""
    out = {}
    for item in text.split():
        try:
            pin, side, rng = item.split(":")
            out[pin] = (side, None if rng == "-" else tuple(int(x) for x in rng.split("-")))
        except ValueError:
            raise CaseError(f"{where}: declared pin {item!r} is not PIN:SIDE:LO-HI") from None
    return out


def pin_track_cases(path: Path = CASES / "pin_tracks.tsv") -> list[Result]:
    """The declared tracks on the pin relation's LEF cases (tests/cases/pinrel/, the
    pairs of the definition the case names in its cells/ folder): only LEF cases whose
    pin relation holds, so that the verdict is the declared check's alone."""
    from .pinrel import check_lef, input_pairs
    base = ROOT / "tests" / "cases" / "pinrel"
    out = []
    for n, (lef, cell, decl, expect, edge) in read_table(path, 5):
        where = f"{path.name}:{n}"
        src = base / f"{lef}.lef"
        if not src.is_file():
            raise CaseError(f"{where}: no LEF case {src}")
        pairs = {cell: input_pairs(base / "cells" / f"{cell}.toml")[0]}
        res = check_lef(src, pairs, {cell: _declared(decl, where)})
        rel = [c for r in res for c in r.checks[:-1] if not c.ok]
        if rel:
            raise CaseError(f"{where}: the pin relation fails on {lef} ({rel[0].relation}): the case "
                            f"would not judge the declared tracks alone")
        dc = [r.checks[-1] for r in res]
        bad = [c.detail for c in dc if not c.ok]
        out.append(Result("pin-tracks", f"{lef} declared {decl}", expect, not bad,
                          bad[0] if bad else dc[0].detail, edge))
    return out


def half_cases(path: Path = CASES / "half.tsv") -> list[Result]:
    """The half-gate structure on sticks of the tests (tests/cases/half/), drawn here:
    the prBoundary's right edge moved by dx nm, the jumper count changed by dj (a copy
    of the generator's report)."""
    import klayout.db as db
    from . import template as T
    from .layout import build, new_layout
    from .mirror import drawn_from_stick, half_structure, mirror_check
    from .stick import parse
    base = ROOT / "tests" / "cases" / "half"
    out = []
    for n, (stick, dx, dj, expect, edge) in read_table(path, 5):
        src = base / f"{stick}.stick"
        if not src.is_file():
            raise CaseError(f"{path.name}:{n}: no stick {src}")
        ly = new_layout()
        cell, _b = build(parse(src), ly)
        if int(dx):
            li = ly.layer(*T.L["prBoundary"])
            shapes = list(cell.shapes(li).each())
            if len(shapes) != 1:
                raise CaseError(f"{path.name}:{n}: {stick} has {len(shapes)} prBoundary shapes, not one")
            bb = shapes[0].bbox()
            cell.shapes(li).erase(shapes[0])
            cell.shapes(li).insert(db.Box(bb.left, bb.bottom, bb.right + int(dx), bb.top))
        drawn = drawn_from_stick(src)
        res = mirror_check(ly, cell.name, drawn.allowed)
        ok, line = half_structure(res, drawn.axis, drawn.jumpers + int(dj), drawn.crossings)
        out.append(Result("half-structure", f"{stick}: prBoundary right {int(dx):+d} nm, jumpers "
                          f"{int(dj):+d}", expect, ok, line, edge))
    return out


def driver_cases(path: Path = CASES / "driver.tsv") -> list[Result]:
    """A C-element's driver node on an extracted netlist written for the tests (the
    case's base in tests/cases/pex/, its cell the first .subckt in it), one text
    replaced per case ('\\n' a new line)."""
    from .pex import parse_netlist
    from .views import driver_node
    out = []
    for n, (base, old, new, outputs, expect, edge) in read_table(path, 6):
        where = f"{path.name}:{n}"
        src = ROOT / "tests" / "cases" / "pex" / base
        if not src.is_file():
            raise CaseError(f"{where}: no netlist {src}")
        text = src.read_text()
        m = re.search(r"^\.subckt\s+(\S+)", text, re.M | re.I)
        if not m:
            raise CaseError(f"{where}: no .subckt in {src}")
        cand = text if old == "-" else _replace_once(text, old.replace("\\n", "\n"),
                                                      new.replace("\\n", "\n"), where)
        ok, what = driver_node(parse_netlist(cand, m.group(1)), int(outputs))
        out.append(Result("c-driver", f"{old!r} -> {new!r}, {outputs} output(s)", expect, ok, what, edge))
    return out


def family_cases(path: Path = CASES / "family.tsv") -> list[Result]:
    """The program differences of a family of the tests (tests/cases/family/: template
    tfam and its members), drawn here; a patch 'CELL+SITE (SIDE)' or 'CELL-SITE (SIDE)'
    adds a site to or drops one from a copy of that member's program as read,
    'drop-pair' drops the last pair compared, and 'CELL-program' loses that member's
    program altogether (the gate's input removed)."""
    import tempfile as tf
    from .family import family_check, program_differences, program_sites
    from .layout import build, new_layout, write_atomic
    from .stick import parse
    base = ROOT / "tests" / "cases" / "family"
    out = []
    with tf.TemporaryDirectory() as tmp:
        for n, (members, patch, expect, edge) in read_table(path, 4):
            where = f"{path.name}:{n}"
            cells = members.split(",")
            gds = {}
            for c in cells:
                src = base / f"{c}.stick"
                if not src.is_file():
                    raise CaseError(f"{where}: no stick {src}")
                ly = new_layout()
                cc, _ = build(parse(src), ly)
                gds[c] = Path(tmp) / f"{n}_{c}.gds"
                write_atomic(ly, gds[c], cc.cell_index())
            res = family_check(gds, {c: base / f"{c}.stick" for c in cells})
            progs = {c: program_sites(base / f"{c}.stick") for c in cells}
            if patch == "drop-pair":
                res.pairs = res.pairs[:-1]
            elif patch.endswith("-program"):
                if patch[:-len("-program")] not in progs:
                    raise CaseError(f"{where}: patch {patch!r} names no member")
                del progs[patch[:-len("-program")]]
            elif patch != "-":
                m = re.fullmatch(r"(\w+)([+-])(.+)", patch)
                if not m or m.group(1) not in progs:
                    raise CaseError(f"{where}: patch {patch!r} is not CELL+SITE (SIDE) or CELL-SITE (SIDE)")
                c, op, site = m.groups()
                if (site in progs[c]) == (op == "+"):
                    raise CaseError(f"{where}: patch {patch!r} changes nothing")
                progs[c] = progs[c] | {site} if op == "+" else progs[c] - {site}
            if not res.ok:
                raise CaseError(f"{where}: the family check itself fails on {members}: the case would "
                                f"not judge the program differences alone")
            ok, lines = program_differences(res, progs)
            bad = [x for x in lines if x.startswith("FAIL")]
            out.append(Result("family-programs", f"{members} {patch}", expect, ok,
                              bad[0] if bad else lines[-1], edge))
    return out


# ------------------------------------------------------------------ the LEF, no-device and tie checks
def _drawn(stick: str, where: str):
    """A library cell drawn from its stick file (cells/<stick>.stick), as the views are."""
    from .layout import build, new_layout
    from .stick import parse
    src = ROOT / "cells" / f"{stick}.stick"
    if not src.is_file():
        raise CaseError(f"{where}: no stick {src}")
    st = parse(src)
    ly = new_layout()
    cell, _ = build(st, ly)
    return st, ly, cell


def lef_cases(path: Path = CASES / "lef.tsv") -> list[Result]:
    """The LEF check CI applies to the committed LEF against the layout
    (skald.lef.check_pins_on_shapes) on a library cell drawn from its stick and its LEF
    written by skald.lef, the LEF edited once per case (_edit_text).  'says': a word of
    the problem a failing case must give ('-': any)."""
    from .layout import write_atomic
    from .lef import check_pins_on_shapes, macro_text, write_lef
    out = []
    drawn = {}
    with tempfile.TemporaryDirectory() as tmp:
        for n, (stick, old, new, expect, says, edge) in read_table(path, 6):
            where = f"{path.name}:{n}"
            if stick not in drawn:
                st, ly, cell = _drawn(stick, where)
                gds = Path(tmp) / f"{stick}.gds"
                write_atomic(ly, gds, cell.cell_index())
                dirs = {p_.name: p_.direction for p_ in st.pins}
                dirs.update({"VDD": "inout", "VSS": "inout"})
                lef = Path(tmp) / f"{stick}.lef"
                write_lef(lef, [macro_text(ly, cell, dirs)])
                if check_pins_on_shapes(lef, gds):
                    raise CaseError(f"{where}: the LEF written for {stick} fails the check as it is")
                drawn[stick] = (gds, lef.read_text())
            gds, text = drawn[stick]
            f = Path(tmp) / f"case_{n}.lef"
            f.write_text(_edit_text(text, old, new, where))
            try:
                probs = check_pins_on_shapes(f, gds)
                res = Result("lef-pins", f"{stick}: {old!r} -> {new!r}", expect, not probs,
                             f"{len(probs)} problem(s)" + (f": {probs[0]}" if probs else ""), edge)
            except (ValueError, RuntimeError) as e:
                probs = []
                res = Result("lef-pins", f"{stick}: {old!r} -> {new!r}", expect, False, _raised(e), edge)
            out.append(_says(res, says, probs))
    return out


# ------------------------------------------------------------------ the mirror and family XORs
_EDGES = ("left", "right", "bottom", "top")


def _strip(b, edge: str, nm: int, out: bool):
    """The strip nm wide along one edge of box b: outside it (out) or inside it."""
    import klayout.db as db
    if edge not in _EDGES:
        raise CaseError(f"edge {edge!r} is not one of {', '.join(_EDGES)}")
    x1, y1, x2, y2 = b.left, b.bottom, b.right, b.top
    if edge == "left":
        return db.Box(x1 - nm, y1, x1, y2) if out else db.Box(x1, y1, x1 + nm, y2)
    if edge == "right":
        return db.Box(x2, y1, x2 + nm, y2) if out else db.Box(x2 - nm, y1, x2, y2)
    if edge == "bottom":
        return db.Box(x1, y1 - nm, x2, y1) if out else db.Box(x1, y1, x2, y1 + nm)
    return db.Box(x1, y2, x2, y2 + nm) if out else db.Box(x1, y2 - nm, x2, y2)


def _redraw(ly, cell, layer: str, add=(), cut=()):
    """One layer of a flat cell redrawn as its merged polygons with boxes added and cut."""
    import klayout.db as db
    from . import template as T
    li = ly.layer(*T.L[layer])
    reg = db.Region(cell.shapes(li))
    for b in add:
        reg += db.Region(b)
    for b in cut:
        reg -= db.Region(b)
    cell.shapes(li).clear()
    cell.shapes(li).insert(reg.merged())


def _box_nm(words: list[str], where: str):
    import klayout.db as db
    try:
        x1, y1, x2, y2 = (int(w) for w in words)
    except ValueError:
        raise CaseError(f"{where}: {' '.join(words)!r} is not X1 Y1 X2 Y2 in nm") from None
    return db.Box(x1, y1, x2, y2)


def _row_edge(gate: str, edge: str, expect: str, where: str) -> str:
    """A case line's edge, checked: one its gate declares, 'inside' (must pass) or
    'garbled' (the input removed or unreadable; must fail)."""
    g = next((x for x in GATES if x.name == gate), None)
    if g is None:
        raise CaseError(f"{where}: gate {gate} is not registered")
    if edge not in g.edges + (INSIDE, GARBLED):
        raise CaseError(f"{where}: edge {edge!r} is not one of gate {gate}'s ({', '.join(g.edges)}), "
                        f"inside or garbled")
    if edge == GARBLED and expect != "fail":
        raise CaseError(f"{where}: a garbled case must fail")
    if edge == INSIDE and expect != "pass":
        raise CaseError(f"{where}: a case inside the limit must pass")
    return edge


def mirror_cases(path: Path = CASES / "mirror.tsv") -> list[Result]:
    """The mirror XOR (skald.mirror.mirror_check, the check step mirror makes on every
    half-gate cell) on the generator's half-gate sticks of the tests (tests/cases/half/),
    drawn here and flattened, one edit per case (mirror.tsv's header lists them); the
    allowed boxes are the generator's report (layer#N: the Nth on that layer)."""
    import klayout.db as db
    from . import template as T
    from .layout import build, new_layout
    from .mirror import MirrorInputError, drawn_from_stick, mirror_check
    from .stick import parse
    base = ROOT / "tests" / "cases" / "half"
    out = []
    for n, (stick, edit, expect, edge) in read_table(path, 4):
        where = f"{path.name}:{n}"
        edge = _row_edge("mirror-xor", edge, expect, where)
        src = base / f"{stick}.stick"
        if not src.is_file():
            raise CaseError(f"{where}: no stick {src}")
        ly = new_layout()
        cell, _b = build(parse(src), ly)
        cell.flatten(-1, True)
        drawn = drawn_from_stick(src)
        allowed = {k: list(v) for k, v in drawn.allowed.items()}
        bb = db.Region(cell.shapes(ly.layer(*T.L["prBoundary"]))).bbox()
        mirror = db.Trans(db.Trans.M90, db.Vector(bb.left + bb.right, 0))
        name = cell.name
        w = edit.split()

        def target(ref: str):
            lay, _, k = ref.partition("#")
            boxes = allowed.get(lay, [])
            if not k.isdigit() or not 1 <= int(k) <= len(boxes):
                raise CaseError(f"{where}: {ref!r} names none of the {len(boxes)} allowed box(es) on {lay}")
            return lay, boxes[int(k) - 1][1]

        op = w[0] if w else ""
        if op == "-" and len(w) == 1:
            pass
        elif op in ("grow", "shrink") and len(w) in (4, 5) and w[3].isdigit():
            lay, b = target(w[1])
            s = _strip(b, w[2], int(w[3]), op == "grow")
            sym = w[4:] == ["sym"]
            if w[4:] and not sym:
                raise CaseError(f"{where}: {edit!r}: only 'sym' may follow the width")
            both = [s, s.transformed(mirror)] if sym else [s]
            _redraw(ly, cell, lay, add=both if op == "grow" else (), cut=both if op == "shrink" else ())
        elif op in ("delete", "double") and len(w) == 2:
            lay, b = target(w[1])
            _redraw(ly, cell, lay, cut=[b] if op == "delete" else (),
                    add=[b.transformed(mirror)] if op == "double" else ())
        elif op == "add" and len(w) in (6, 7) and w[1] in T.L:
            b = _box_nm(w[2:6], where)
            if w[6:] not in ([], ["sym"]):
                raise CaseError(f"{where}: {edit!r}: only 'sym' may follow the box")
            _redraw(ly, cell, w[1], add=[b] + ([b.transformed(mirror)] if w[6:] else []))
        elif op == "no-boundary" and len(w) == 1:
            cell.shapes(ly.layer(*T.L["prBoundary"])).clear()
        elif op == "no-report" and len(w) == 1:
            allowed = {}
        elif op == "no-cell" and len(w) == 1:
            name = name + "_absent"
        else:
            raise CaseError(f"{where}: unknown edit {edit!r}")
        try:
            r = mirror_check(ly, name, allowed)
            ok, detail = r.ok, (r.problems[0] if r.problems else r.report().splitlines()[-1])
        except MirrorInputError as e:
            ok, detail = False, f"bad input: {e}"
        out.append(Result("mirror-xor", f"{stick}: {edit}", expect, ok, detail, edge))
    return out


def family_xor_cases(path: Path = CASES / "family_xor.tsv") -> list[Result]:
    """The family XOR (skald.family.family_check, the check step family makes on every
    template's members) on the family check's test members (tests/cases/family/), drawn
    here, one edit per case on copies of some members' GDS (family_xor.tsv's header lists
    them); a site's box is the generator's (skald.family.expected)."""
    from . import template as T
    from .family import FamilyInputError, expected, family_check
    from .layout import build, new_layout, write_atomic
    from .stick import parse
    base = ROOT / "tests" / "cases" / "family"
    out = []
    with tempfile.TemporaryDirectory() as tmp:
        for n, (members, edit, expect, edge) in read_table(path, 4):
            where = f"{path.name}:{n}"
            edge = _row_edge("family-xor", edge, expect, where)
            cells = members.split(",")
            sticks = {c: base / f"{c}.stick" for c in cells}
            for c, s in sticks.items():
                if not s.is_file():
                    raise CaseError(f"{where}: no stick {s}")
            w = edit.split()
            who = w[0].split(",") if w and w[0] != "-" else []
            if set(who) - set(cells):
                raise CaseError(f"{where}: {edit!r} edits a cell not among {members}")
            gds = {}
            for c in cells:
                ly = new_layout()
                cc, _ = build(parse(sticks[c]), ly)
                cc.flatten(-1, True)
                if c in who:
                    op = w[1] if len(w) > 1 else ""
                    if op in ("grow", "shrink", "delete"):
                        sites, _prog = expected(sticks[c])
                        site = next((b for lab, b in sites.items() if lab.split()[0] == w[2]), None) \
                            if len(w) > 2 else None
                        if site is None:
                            raise CaseError(f"{where}: {edit!r}: no programming via site named so")
                        if op == "delete" and len(w) == 3:
                            _redraw(ly, cc, "Via1", cut=[site])
                        elif op != "delete" and len(w) == 5 and w[4].isdigit():
                            s = _strip(site, w[3], int(w[4]), op == "grow")
                            _redraw(ly, cc, "Via1", add=[s] if op == "grow" else (),
                                    cut=[s] if op == "shrink" else ())
                        else:
                            raise CaseError(f"{where}: unknown edit {edit!r}")
                    elif op == "add" and len(w) == 7 and w[2] in T.L:
                        _redraw(ly, cc, w[2], add=[_box_nm(w[3:7], where)])
                    elif op == "no-boundary" and len(w) == 2:
                        cc.shapes(ly.layer(*T.L["prBoundary"])).clear()
                    elif op in ("no-gds", "garbled-gds") and len(w) == 2:
                        pass
                    else:
                        raise CaseError(f"{where}: unknown edit {edit!r}")
                gds[c] = Path(tmp) / f"{n}_{c}.gds"
                write_atomic(ly, gds[c], cc.cell_index())
                if c in who and w[1] == "no-gds":
                    gds[c].unlink()
                elif c in who and w[1] == "garbled-gds":
                    data = gds[c].read_bytes()
                    gds[c].write_bytes(data[:len(data) // 2])
            if w and w[0] == "-" and len(w) != 1:
                raise CaseError(f"{where}: unknown edit {edit!r}")
            try:
                r = family_check(gds, sticks)
                ok, detail = r.ok, (r.problems[0] if r.problems else r.lines()[-1])
            except FamilyInputError as e:
                ok, detail = False, f"bad input: {e}"
            out.append(Result("family-xor", f"{members} {edit}", expect, ok, detail.replace(tmp, "<tmp>"),
                              edge))
    return out


# ------------------------------------------------------------------ the pin relation and the edge inputs
def pin_relation_cases(path: Path = CASES / "pin_relation.tsv") -> list[Result]:
    """The pin relation of every input pair (skald.pinrel.check_lef, the relations step
    pinrel judges on the built and the committed LEF: routing translation, cell glide
    reflection, each pin's local symmetry, the routing grid, the routing offsets), on the
    relation's LEF cases (tests/cases/pinrel/, README.md there) with the definitions in
    its cells/ folder; a LEF the relation cannot read (PinRelInputError) fails."""
    from .pinrel import PinRelInputError, check_lef, dual_cells, input_pairs
    base = ROOT / "tests" / "cases" / "pinrel"
    out = []
    for n, (lef, expect, edge) in read_table(path, 3):
        where = f"{path.name}:{n}"
        edge = _row_edge("pin-relation", edge, expect, where)
        src = base / f"{lef}.lef"
        try:
            pairs = {c: input_pairs(base / "cells" / f"{c}.toml")[0] for c in dual_cells(base / "cells")}
            if not pairs:
                raise CaseError(f"{where}: no dual-rail definition in {base / 'cells'}")
            res = check_lef(src, pairs)
            bad = [f for r in res for f in r.failures()]
            ok = bool(res) and not bad
            detail = bad[0] if bad else f"{len(res)} pair(s) hold every relation"
        except PinRelInputError as e:
            ok, detail = False, f"bad input: {e}"
        out.append(Result("pin-relation", lef, expect, ok, detail.replace(str(ROOT) + "/", ""), edge))
    return out


def _inputs(text: str, where: str) -> dict[str, list[str]]:
    """'CELL:PIN,PIN ...' -> {cell: [pins]}."""
    out = {}
    for item in text.split():
        cell, sep, pins = item.partition(":")
        if not sep or not pins:
            raise CaseError(f"{where}: inputs {item!r} is not CELL:PIN,PIN")
        out[cell] = pins.split(",")
    return out


def edge_input_cases(path: Path = CASES / "edge_inputs.tsv") -> list[Result]:
    """The spec's 'input pins on Metal2 at the left and right edges' (skald.pinrel.
    edge_inputs, which step pinrel applies to every cell with inputs on the built and the
    committed LEF) on its LEF cases (tests/cases/edge_inputs/, each one's first line says
    what it changes); a LEF it cannot read (PinRelInputError) fails."""
    from .pinrel import PinRelInputError, edge_inputs
    base = ROOT / "tests" / "cases" / "edge_inputs"
    out = []
    for n, (lef, inputs, expect, edge) in read_table(path, 4):
        where = f"{path.name}:{n}"
        edge = _row_edge("edge-inputs", edge, expect, where)
        try:
            lines, probs = edge_inputs(base / f"{lef}.lef", _inputs(inputs, where))
            ok, detail = not probs, (probs[0] if probs else "; ".join(lines))
        except PinRelInputError as e:
            ok, detail = False, f"bad input: {e}"
        out.append(Result("edge-inputs", f"{lef} [{inputs}]", expect, ok, detail.replace(str(ROOT) + "/", ""),
                          edge))
    return out


# ------------------------------------------------------------------ the ring's hold check and diffusion
def hold_cases(path: Path = CASES / "hold.tsv") -> list[Result]:
    """The hold check's band (skald.ring.hold.judge, step rings' verdict on each hold
    run's ngspice log): every output's operating point within HOLD_FRACTION x VDD of
    the value it holds.  Each case is a log of 'print' lines as ngspice writes them, one
    output Z<k> per held value given ('-': its line left out), judged as one state."""
    from .ring.hold import HoldError, judge
    out = []
    for n, (name, vdd, held, printed, expect, edge) in read_table(path, 6):
        where = f"{path.name}:{n}"
        edge = _row_edge("ring-hold", edge, expect, where)
        hv, pv = held.split(), printed.split()
        if not hv or len(hv) != len(pv) or any(h not in ("0", "1") for h in hv):
            raise CaseError(f"{where}: held must be 0 or 1 for each printed value")
        if edge not in (INSIDE, GARBLED) and edge.split(" (")[0].rsplit(" ", 1)[0] not in {f"held {h}" for h in hv}:
            raise CaseError(f"{where}: edge {edge!r} is on a value no output holds ({held})")
        checks = [(0, f"Z{k}", f"s0_z{k}", int(h), {"A": 1}) for k, h in enumerate(hv)]
        log = "".join(f"v(s0_z{k}) = {v}\n" for k, v in enumerate(pv) if v != "-")
        try:
            bad = judge(log, checks, float(vdd), f"case {name}")
            ok, detail = not bad, (bad[0] if bad else f"{len(checks)} output(s) kept their values")
        except HoldError as e:
            ok, detail = False, f"cannot decide: {e}"
        out.append(Result("ring-hold", f"{name}: held {held}, printed {printed} at VDD {vdd}", expect, ok,
                          detail, edge))
    return out


def _flat_ring(members, cells: dict, ring) -> str:
    """A flat ring netlist written for the cases: every stage's devices at the top of
    subcircuit ring.name, each stage's pins on the ring's nets (skald.ring.netlists.
    stage_nets), its inner nodes prefixed by the stage ('s<i>/'), its devices' names
    suffixed by it: the diffusion on each net is exactly the cells' own."""
    from .ring.netlists import stage_nets
    lines = [f".subckt {ring.name} rn VDD VSS"]
    for i in range(ring.n):
        cd = members.cell(ring.reset[i])
        text = Path(cells[cd.name]).read_text()
        m = re.search(rf"^\.subckt {re.escape(cd.name)} (.*)$", text, re.M | re.I)
        if not m:
            raise CaseError(f"no .subckt {cd.name} in {cells[cd.name]}")
        roles, st = stage_nets(ring, i), cd.stage
        pinmap = {st["left"][0]: roles["L0"], st["left"][1]: roles["L1"], st["right"][0]: roles["R0"],
                  st["right"][1]: roles["R1"], st["right_enable"]: roles["RE"],
                  st["left_enable"]: roles["LE"], st["reset"]: "rn", "VDD": "VDD", "VSS": "VSS"}
        if set(m.group(1).split()) - set(pinmap):
            raise CaseError(f"{cd.name}: ports {m.group(1)} beyond its stage pins")
        for line in text[m.end():text.index(".ends", m.end())].strip().splitlines():
            w = line.split()
            lines.append(" ".join([f"{w[0]}_{i}"] + [pinmap.get(x, f"s{i}/{x}") for x in w[1:5]] + w[5:]))
    return "\n".join(lines + [".ends"]) + "\n"


_DIFF_KEYS = {"area": ("ad", "as"), "perimeter": ("pd", "ps")}


def _scale_diffusion(text: str, top: str, net: str, what: str, factor: float) -> str:
    """Every device of subcircuit ``top`` with its drain or source on ``net``: that
    terminal's diffusion area or perimeter ('what') multiplied by factor."""
    from .pex import _value
    out, inside, hit = [], False, 0
    for line in text.splitlines():
        w = line.split()
        if w and w[0].lower() == ".subckt":
            inside = len(w) > 1 and w[1] == top
        if inside and w and w[0][:1].lower() in "xm" and len(w) > 5:
            for node, key in ((w[1], _DIFF_KEYS[what][0]), (w[3], _DIFF_KEYS[what][1])):
                if node == net:
                    w = [f"{key}={_value(t.split('=', 1)[1]) * factor:.12g}" if t.startswith(key + "=") else t
                         for t in w]
                    hit += 1
            line = " ".join(w)
        out.append(line)
    if not hit:
        raise CaseError(f"no device of {top} has its drain or source on {net}")
    return "\n".join(out) + "\n"


def diffusion_cases(path: Path = CASES / "diffusion.tsv") -> list[Result]:
    """The ring extraction's diffusion against the cells' (skald.ring.netlists.
    diffusion_problems, step rings' check of a flat ring layout's netlist): each net
    between stages carries the drain and source diffusion (area and perimeter) the stage
    cells' own netlists put on the pins it joins, within DIFFUSION_TOLERANCE of theirs.
    The cells are the library's ring members (skald.ring.members.find), their netlists
    the schematic ones written from the committed snapshot (skald.spice_writer, as the
    ring's unit tests write them); the ring (8 stages, 1 token) is written flat from
    them (_flat_ring), so every net starts with exactly the cells' diffusion; each case
    edits one net or garbles the input (diffusion.tsv's header lists the edits)."""
    from . import spice_writer as sw
    from .ring.description import place
    from .ring.members import find
    from .pex import PexError
    from .ring.netlists import NetlistError, diffusion_problems, stage_nets
    members = find()
    ring = place(8, 1)
    lib = sw.Library.load()
    out = []
    with tempfile.TemporaryDirectory() as tmp:
        base_cells = {}
        for c in members.names:
            base_cells[c] = Path(tmp) / f"{c}.spice"
            base_cells[c].write_text(sw.render(lib.get(c), "spice"))
        flat = _flat_ring(members, base_cells, ring)
        for n, (net, edit, expect, edge) in read_table(path, 4):
            where = f"{path.name}:{n}"
            edge = _row_edge("ring-diffusion", edge, expect, where)
            w = edit.split()
            cells, text = dict(base_cells), flat
            name = "-"
            if net != "-":
                role, _, i = net.partition("@")
                if not i.isdigit() or role not in ("R0", "R1", "LE"):
                    raise CaseError(f"{where}: net {net!r} is not R0@I, R1@I or LE@I")
                name = stage_nets(ring, int(i))[role]
            if len(w) == 3 and w[0] == "scale" and w[1] in _DIFF_KEYS and name != "-":
                if edge not in (INSIDE, GARBLED) and not edge.startswith(w[1] + " "):
                    raise CaseError(f"{where}: edge {edge!r} is not on the {w[1]} the case scales")
                try:
                    text = _scale_diffusion(flat, ring.name, name, w[1], float(w[2]))
                except ValueError:
                    raise CaseError(f"{where}: factor {w[2]!r} is no number") from None
            elif len(w) == 3 and w[0] == "set" and name != "-":
                # the first device with its drain (ad, pd) or source (as, ps) on that net:
                # that parameter written as given (a garbled value)
                term = {"ad": 1, "pd": 1, "as": 3, "ps": 3}.get(w[1])
                k = next((j for j, l in enumerate(flat.splitlines()) if term and len(l.split()) > 5
                          and l.split()[term] == name and re.search(rf"\s{w[1]}=", l)), None)
                if k is None:
                    raise CaseError(f"{where}: no device on {name} with {w[1]}=")
                ls = flat.splitlines()
                ls[k] = re.sub(rf"(\s{re.escape(w[1])}=)\S+", lambda m: m.group(1) + w[2], ls[k], count=1)
                text = "\n".join(ls) + "\n"
            elif w == ["bare"]:
                text = re.sub(r"\s(ad|as|pd|ps)=\S+", "", flat)
                for c in members.names:
                    cells[c] = Path(tmp) / f"bare_{c}.spice"
                    cells[c].write_text(re.sub(r"\s(ad|as|pd|ps)=\S+", "", base_cells[c].read_text()))
            elif w == ["no-ring"]:
                text = None
            elif w == ["no-subckt"]:
                text = flat.replace(f".subckt {ring.name} ", ".subckt other_ring ", 1)
            elif w != ["-"]:
                raise CaseError(f"{where}: unknown edit {edit!r}")
            src = Path(tmp) / f"ring_{n}.spice"
            if text is not None:
                src.write_text(text)
            try:
                probs = diffusion_problems(src, ring, members, cells)
                ok, detail = not probs, (probs[0] if probs else f"{3 * ring.n} nets as the cells' own")
            except (NetlistError, PexError) as e:
                ok, detail = False, f"cannot judge: {e}"
            out.append(Result("ring-diffusion", f"{net} {edit}", expect, ok, detail.replace(tmp, "<tmp>"),
                              edge))
    return out


# ------------------------------------------------------------------ the routed block, per cell type
def path_cases(path: Path = CASES / "paths.tsv") -> list[Result]:
    """A path through each cell type (skald.flow.through_problems, step flow's verdict on
    OpenSTA's through-reports) on a report written for the tests (paths_base.txt), one
    text replaced per case ('\\n' a new line); a case must name exactly as many cell types
    as it plants."""
    from .flow import through_problems
    base = (CASES / "paths_base.txt").read_text()
    out = []
    for n, (old, new, cells, want, expect, edge) in read_table(path, 6):
        where = f"{path.name}:{n}"
        edge = _row_edge("block-paths", edge, expect, where)
        text = base if old == "-" else _replace_once(base, old.replace("\\n", "\n"),
                                                     new.replace("\\n", "\n"), where)
        probs = through_problems(text, [] if cells == "-" else cells.split(","))
        right = len(probs) == int(want)
        out.append(Result("block-paths", f"{old.strip()[:22]!r} -> {new.strip()[:16]!r}, types {cells}", expect,
                          not probs, "; ".join(probs) + ("" if right else f" -- WRONG COUNT (want {want})"),
                          edge, count_ok=right))
    return out


def block_cell_cases(path: Path = CASES / "block_cells.tsv") -> list[Result]:
    """An instance of every logic, tie and tap cell in each view of the routed block
    (skald.flow.block_problems, step flow's verdict on the final database's, the merged
    GDS's and the CDL's instance counts), on small made-up definitions (NAME:CLASS) and the
    counts as flow reads them: the stats step's 'MASTER <cell> <n>' lines (view odb), the
    labels step's 'INSTANCES <cell> <n>' lines (view gds: the router's via cells are no
    foreign masters there) or a CDL's top subcircuit flow.DESIGN (view cdl); '\\n' a new
    line.  A case must name exactly as many problems as it plants."""
    from types import SimpleNamespace
    from .flow import DESIGN, block_problems, cdl_instances, master_counts
    out = []
    with tempfile.TemporaryDirectory() as tmp:
        for n, (defs, view, text, want, expect, edge) in read_table(path, 6):
            where = f"{path.name}:{n}"
            edge = _row_edge("block-cells", edge, expect, where)
            ds = []
            for item in defs.split():
                name, sep, cls = item.partition(":")
                if not sep:
                    raise CaseError(f"{where}: definition {item!r} is not NAME:CLASS")
                ds.append(SimpleNamespace(name=name, cls=cls))
            body = text.replace("\\n", "\n")
            if view == "odb":
                probs = block_problems(ds, master_counts(body), "final ODB")
            elif view == "gds":
                probs = block_problems(ds, master_counts(body), "merged GDS", foreign=False)
            elif view == "cdl":
                f = Path(tmp) / f"case_{n}.cdl"
                f.write_text(body)
                from .density import NetlistError as CdlError
                try:
                    probs = block_problems(ds, cdl_instances(f, DESIGN), "CDL")
                except CdlError as e:      # as step flow: a CDL it cannot read is a problem
                    probs = [f"CDL cannot be read: {e}"]
            else:
                raise CaseError(f"{where}: view must be odb, gds or cdl, not {view!r}")
            right = len(probs) == int(want)
            out.append(Result("block-cells", f"{view}: {text[:40]}", expect, not probs,
                              "; ".join(probs) + ("" if right else f" -- WRONG COUNT (want {want})"),
                              edge, count_ok=right))
    return out


# the readers of the gates above that need no kit tool (run() runs them with the rest)
STEP_CASES = (mirror_cases, family_xor_cases, pin_relation_cases, edge_input_cases, hold_cases,
              diffusion_cases, path_cases, block_cell_cases)


# ------------------------------------------------------------------ one corner (one cell type) off
# The checks CI applies at every built corner, each case with one corner off (just past or
# just inside the limit, one term of the verdict) and every other corner at a clean base:
# the case must fail at that corner alone (or pass), through the very function the step
# uses.  Every table has a base case ('-': no corner off) that passes, and for each built
# corner and each term a case that fails there alone (and one just inside, where the term
# has a limit), else the table is a problem.  A term 'garbled' (any corner) garbles the off
# corner's input: it must fail there alone, for any reason.  Each table's terms map to the
# edges of its gate (*_EDGES; the base case: 'inside').

def _built_corners() -> list[str]:
    from .views import CORNER_NAMES
    return list(CORNER_NAMES)


def _corner_result(gate: str, case: str, off: str, term: str, expect: str, failing: dict[str, str],
                   terms: dict[str, tuple[bool, str]], edges: dict[str, str]) -> Result:
    """A case's result from the failing corners (corner -> why) of the step's function:
    right when it fails at its corner alone, for its term's reason (the words
    terms[term][1] in the why; a garbled case: any), or passes at every corner.  Its
    edge: edges[term] (the base: inside; a garbled case: garbled)."""
    bad = {k: w for k, w in failing.items() if w}
    words = "" if term in ("-", GARBLED) else terms[term][1]
    if expect == "fail":
        right = off != "-" and set(bad) == {off} and words in bad[off]
    else:
        right = not bad
    detail = "; ".join(f"{k}: {w}" for k, w in bad.items()) or "every corner holds"
    if not right:
        detail += f" -- WRONG (want {'a failure at ' + off + ' alone, ' + (words or 'any reason') if expect == 'fail' else 'none'})"
    edge = INSIDE if term == "-" else GARBLED if term == GARBLED else edges[term]
    return Result(gate, f"{case} ({off} off: {term})" if off != "-" else f"{case} (no corner off)",
                  expect, not bad, detail, edge, count_ok=right)


def _corner_rows(path: Path, ncols: int, terms: dict[str, tuple[bool, str]],
                 off_col: int = 1, term_col: int = 2) -> list[tuple[int, list[str]]]:
    """The rows of a one-corner-off table (its off corner and term in the columns given),
    checked: a known corner and term, a base case, and for every built corner and term
    a case failing there alone (and one just inside, where the term has a limit)."""
    corners = _built_corners()
    rows = read_table(path, ncols)
    have = set()
    for n, f in rows:
        off, term, expect = f[off_col], f[term_col], f[-1]
        if off != "-" and off not in corners:
            raise CaseError(f"{path.name}:{n}: {off!r} is not a built corner ({', '.join(corners)})")
        if (off == "-") != (term == "-"):
            raise CaseError(f"{path.name}:{n}: a corner off needs its term, and the base none")
        if term != "-" and term != GARBLED and term not in terms:
            raise CaseError(f"{path.name}:{n}: unknown term {term!r} (terms: {', '.join(terms)}, {GARBLED})")
        if term == GARBLED and expect != "fail":
            raise CaseError(f"{path.name}:{n}: a garbled case must fail")
        have.add((off, term, expect))
    lack = [] if ("-", "-", "pass") in have else ["a base case that passes"]
    for k in corners:
        for t, (inside, _) in terms.items():
            lack += [f"{t} at {k}: a {e} case" for e in (("fail", "pass") if inside else ("fail",))
                     if (k, t, e) not in have]
    if lack:
        raise CaseError(f"{path}: no " + "; no ".join(lack))
    return rows


DC_BASE_DROP_MV = 10.0     # dc_corners.tsv: every corner but the one off, each tie


# term -> (has a just-inside case, words of its failure)
DC_TERMS = {"above": (True, "mV from its rail"), "below": (True, "mV from its rail"),
            "trouble": (False, "unsound operating point")}
# term -> edge of gate tie-dc (an unsound operating point: a figure the gate must refuse)
DC_EDGES = {"above": "drop above (abs)", "below": "drop below (abs)", "trouble": GARBLED}


def dc_corner_cases(path: Path = CASES / "dc_corners.tsv") -> list[Result]:
    """The tie test's verdict over the corners (skald.dctest.corner_verdicts, the
    function CI's step dc applies to each tie's results): ngspice's output written for
    each corner (the echoed output voltage of a drop DC_BASE_DROP_MV from the rail,
    the off corner's drop and warning from the case) and read by skald.dctest.tie_result,
    the tie's load and limit its definition's."""
    from . import cells as D
    from .char.corners import CORNERS
    from .dctest import corner_verdicts, tie_result
    corners = _built_corners()
    out = []
    for n, (case, off, term, cell, drop, trouble, expect) in _corner_rows(path, 7, DC_TERMS):
        where = f"{path.name}:{n}"
        cd = D.load(cell)
        if cd.cls != "tie":
            raise CaseError(f"{where}: {cell} is not a tie cell")
        if term in ("above", "below") and (float(drop) > 0) != (term == "above"):
            raise CaseError(f"{where}: a drop of {drop} mV is not {term} the rail")
        load, lim = cd.dc["load_ua"], cd.dc["max_drop_mv"]
        res = {}
        for k in corners:
            dmv = float(drop) if k == off else DC_BASE_DROP_MV
            v = CORNERS[k].voltage - dmv / 1e3 if cd.tie_level == 1 else dmv / 1e3
            text = (f"Warning: {trouble}\n" if k == off and trouble != "-" else "") + \
                f"dc_vout = {v:.6e}\ndc_ivdd = {-load * 1e-6:.6e}\n"
            res[k] = tie_result(text, cell, k, cd.tie_level, load)
        why = corner_verdicts(res, lim, corners)
        label = f"{case}: {cell}" + (f" {drop} mV" if off != "-" else "") + (
            f", {trouble}" if trouble != "-" else "")
        out.append(_corner_result("tie-dc", label, off, term, expect, why, DC_TERMS, DC_EDGES))
    return out


POST_TERMS = {"stimulus": (False, "stimulus check"), "codes": (True, "schematic codes"),
              "mirror-arc": (True, "schematic mirror"), "mirror-image": (True, "schematic mirror")}
POST_EDGES = {t: t for t in POST_TERMS}     # the terms of gate postlayout


def post_corner_cases(path: Path = CASES / "post_corners.tsv", base: Path = CASES / "post_base.json",
                      terms: dict | None = None) -> list[Result]:
    """The post-layout verdict of a cell over the corners (skald.postlayout.corner_verdict,
    the function step postlayout applies to each cell): the base (post_base.json: the
    cell, its stimulus check's model and extracted sequences, its schematic
    characterization at the middle point) at every corner, one text replaced once at
    the off corner; the sequences compared by skald.char.stimulus.compare_sequences,
    the characterization judged by skald.postlayout.schematic_symmetry."""
    import json
    from . import cells as D
    from .char.stimulus import compare_sequences
    from .dual import cell_logic
    from .postlayout import corner_verdict, schematic_symmetry
    corners = _built_corners()
    text = base.read_text()
    cell = json.loads(text)["cell"]
    logic = cell_logic(D.load(cell))
    out = []
    terms = POST_TERMS if terms is None else terms
    for n, (case, off, term, old, new, expect) in _corner_rows(path, 6, terms):
        where = f"{path.name}:{n}"
        stim, sym = {}, {}
        for k in corners:
            t = text
            if k == off:
                t = _replace_once(text, old, new, where, numeric=bool(re.fullmatch(r"-?[\d.]+", old)))
            d = json.loads(t)
            seq = {s: [(float(i), v) for i, v in enumerate(d["stimulus"][s].split())]
                   for s in ("model", "extracted")}
            ok, msg = compare_sequences(seq["model"], seq["extracted"])
            stim[k] = {"ok": ok, "msg": msg}
            sym[k] = schematic_symmetry(cell, logic, d["char"], k)[1]
        probs = corner_verdict(stim, sym, corners)
        out.append(_corner_result("postlayout", f"{case}: {cell} {old!r} -> {new!r}" if off != "-" else
                                  f"{case}: {cell}", off, term, expect,
                                  {k: "; ".join(v) for k, v in probs.items()}, terms, POST_EDGES))
    return out


LIB_TERMS = {"above": (True, "% off"), "below": (True, "% off"),
             "missing": (False, "missing")}
# term -> edge of gate liberty (the cases move a delay by 1 % of its value, the relative
# regime governing: 1 % of 0.123456 ns is above the 0.5 ps floor); a committed file
# missing: the input removed
LIB_EDGES = {"above": "delay above (rel)", "below": "delay below (rel)", "missing": GARBLED}


def lib_corner_cases(path: Path = CASES / "lib_corners.tsv", base: Path = CASES / "liberty_base.lib"
                     ) -> list[Result]:
    """The committed Liberty against the regenerated one at every corner
    (skald.liberty.compare_corners, the function step consistency applies): the base
    (liberty_base.lib) committed and regenerated at every corner, the off corner's
    committed copy with one value replaced once ('-' 'missing': no committed copy)."""
    from .liberty import compare_corners
    from .views import lib_name
    corners = _built_corners()
    out = []
    with tempfile.TemporaryDirectory() as tmp:
        for n, (case, off, term, old, new, expect) in _corner_rows(path, 6, LIB_TERMS):
            where = f"{path.name}:{n}"
            if (old == "-") != (term == "missing") or (old == "-" and new != "missing" and off != "-"):
                raise CaseError(f"{where}: only the term missing has old '-' and new 'missing'")
            if term in ("above", "below") and (float(new) > float(old)) != (term == "above"):
                raise CaseError(f"{where}: {new} is not {term} {old}")
            d = Path(tmp) / f"case_{n}"
            pairs = {}
            for k in corners:
                pairs[k] = (d / "lib" / f"{lib_name(k)}.lib", d / "views" / f"{lib_name(k)}.lib")
                for f in pairs[k]:
                    f.parent.mkdir(parents=True, exist_ok=True)
                pairs[k][1].write_text(base.read_text())
                if k != off:
                    pairs[k][0].write_text(base.read_text())
                elif term != "missing":
                    pairs[k][0].write_text(_replace_once(base.read_text(), old, new, where, numeric=True))
            _lines, bad = compare_corners(pairs)
            out.append(_corner_result("liberty", f"{case}: {old} -> {new}" if off != "-" else case,
                                      off, term, expect, {k: "; ".join(v) for k, v in bad.items()},
                                      LIB_TERMS, LIB_EDGES))
    return out


STA_TERMS = {"exit": (False, "exit code"), "warning": (False, "Warning"), "error": (False, "Error"),
             "noarrival": (False, "no data arrival time")}
STA_EDGES = {"exit": "exit", "warning": "warning", "error": "error", "noarrival": "arrival"}   # gate sta-log
STA_BASE_LOG = "sta_clean.txt"     # sta_corners.tsv: every corner but the one off, exit code 0


def sta_corner_cases(path: Path = CASES / "sta_corners.tsv") -> list[Result]:
    """OpenSTA's verdict over the corners (skald.sta.corner_verdicts, the function step
    sta applies): every corner's output the clean report (logs/STA_BASE_LOG, exit 0),
    the off corner's the case's log (under logs/) and exit code."""
    from .sta import corner_verdicts
    corners = _built_corners()
    out = []
    for n, (case, off, term, log, rc, expect) in _corner_rows(path, 6, STA_TERMS):
        src = CASES / "logs" / log
        if not src.is_file():
            raise CaseError(f"{path.name}:{n}: no log {src}")
        base = (CASES / "logs" / STA_BASE_LOG).read_text()
        runs = {k: (int(rc), src.read_text()) if k == off else (0, base) for k in corners}
        probs = corner_verdicts(runs, corners)
        out.append(_corner_result("sta-log", f"{case}: {log}, exit {rc}", off, term, expect,
                                  {k: "; ".join(v) for k, v in probs.items()}, STA_TERMS, STA_EDGES))
    return out


def block_path_cases(path: Path = CASES / "block_paths.tsv",
                     section: Path = CASES / "block_through.txt") -> list[Result]:
    """The routed block's path per cell type (skald.flow.lacking_paths, the function the
    flow applies to OpenSTA's through-reports): a report with one through-report per
    cell type with timing arcs (skald.flow.timed_cells), each the section given with
    '{cell}' its type, but for the one type the case takes out: its report gone
    ('section') or without a path ('arrival': OpenSTA's 'No paths found.').  A type
    'each' is a case for every timed cell type in turn.  Right: the gate lacks exactly
    the type taken out."""
    from .flow import THROUGH, lacking_paths, timed_cells
    edges = {"section": "report count", "arrival": "no path", "-": INSIDE}    # gate block-paths
    cells = timed_cells()
    body = section.read_text()
    if "{cell}" not in body or "data arrival time" not in body:
        raise CaseError(f"{section}: no '{{cell}}' or no arrival time in the section")
    rows = read_table(path, 4)
    terms = {r[2] for _, r in rows if r[3] == "fail" and r[1] == "each"}
    if not {"section", "arrival"} <= terms or not any(r[1] == "-" and r[3] == "pass" for _, r in rows):
        raise CaseError(f"{path}: needs a base case (-) that passes and, for each cell type ('each'), "
                        f"a case without its section and one without its arrival time, failing")
    out = []
    for n, (case, cell, term, expect) in rows:
        where = f"{path.name}:{n}"
        if cell not in cells + ["each", "-"]:
            raise CaseError(f"{where}: {cell} is not a cell type with timing arcs ({', '.join(cells)})")
        if (cell == "-") != (term == "-") or term not in ("section", "arrival", "-"):
            raise CaseError(f"{where}: term must be section or arrival with a cell type, '-' without")
        for t in (cells if cell == "each" else [None if cell == "-" else cell]):
            parts = []
            for c in cells:
                if c == t and term == "section":
                    continue
                parts.append(f"{THROUGH} {c}\n" + ("No paths found.\n" if c == t and term == "arrival"
                                                   else body.replace("{cell}", c)))
            lacking = lacking_paths("".join(parts), cells)
            right = lacking == ([t] if expect == "fail" else [])
            out.append(Result("block-paths", f"{case}: {t} {term} out" if t else f"{case}: every type",
                              expect, not lacking,
                              ("lacking " + ", ".join(lacking) if lacking else "every type has its path")
                              + ("" if right else " -- WRONG (want " + (t if expect == "fail" else "none") + ")"),
                              edges[term], count_ok=right))
    return out


def _um(v: str) -> int:
    return int(round(float(v) * 1000))


def _edit_layout(ly, cell, ops: str, where: str) -> set[str]:
    """A case's edits of a drawn cell, ';' between them: '+LAYER x1 y1 x2 y2' adds a box
    (um), '-LAYER x1 y1 x2 y2' cuts one out of the layer, '-text NAME' removes the labels
    NAME, 'rename NAME' renames the cell (its name is gone), 'garble' cuts the written GDS
    file at half its bytes, '-' nothing.  Returns the flags that act on the file."""
    import klayout.db as db
    from . import template as T
    cell.flatten(True)
    flags = set()
    for op in (o.strip() for o in ops.split(";")):
        w = op.split()
        if op == "-" or not w:
            continue
        if op == "garble":
            flags.add("garble")
        elif w[0] == "rename" and len(w) == 2:
            cell.name = w[1]
        elif w[0] == "-text" and len(w) == 2:
            for lname in ("Metal1.text", "Metal2.text"):
                sh = cell.shapes(ly.layer(*T.L[lname]))
                for s in [s for s in sh.each() if s.is_text() and s.text.string == w[1]]:
                    sh.erase(s)
        elif w[0][:1] in "+-" and w[0][1:] in T.L and len(w) == 5:
            li = ly.layer(*T.L[w[0][1:]])
            box = db.Box(*(_um(v) for v in w[1:]))
            if w[0][0] == "+":
                cell.shapes(li).insert(box)
            else:
                reg = db.Region(cell.shapes(li)) - db.Region(box)
                cell.shapes(li).clear()
                cell.shapes(li).insert(reg)
        else:
            raise CaseError(f"{where}: edit {op!r} is not +LAYER/-LAYER x1 y1 x2 y2, -text NAME, "
                            f"rename NAME, garble or -")
    return flags


def layout_cases(path: Path = CASES / "layout.tsv") -> list[Result]:
    """The no-device check and the tie check (both of step lvs) on library cells drawn
    from their sticks, each edited per case (_edit_layout), through the very functions
    step lvs calls: skald.nodevice.check, skald.ties.check (a tap cell, by its definition's
    class, with its ties' reach).  'says': a word of the problem a failing case must give."""
    from . import cells as D
    from .layout import write_atomic
    from .nodevice import check as nodevice_check
    from .ties import check as ties_check
    out = []
    with tempfile.TemporaryDirectory() as tmp:
        for n, (gate, stick, ops, expect, says, edge) in read_table(path, 6):
            where = f"{path.name}:{n}"
            st, ly, cell = _drawn(stick, where)
            flags = _edit_layout(ly, cell, ops, where)
            gds = Path(tmp) / f"case_{n}.gds"
            write_atomic(ly, gds, cell.cell_index())
            if "garble" in flags:
                data = gds.read_bytes()
                gds.write_bytes(data[:len(data) // 2])
            try:
                if gate == "nodevice":
                    probs = nodevice_check(gds, st.cell)
                elif gate == "ties":
                    probs = ties_check(gds, st.cell, tap=D.load(st.cell).cls == "tap")
                else:
                    probs = [f"unknown gate {gate!r}"]
                res = Result(gate, f"{stick}: {ops}", expect, not probs, "; ".join(probs[:2]), edge)
            except (RuntimeError, ValueError, OSError) as e:
                probs = []
                res = Result(gate, f"{stick}: {ops}", expect, False, _raised(e), edge)
            out.append(_says(res, says, probs))
    return out


# ------------------------------------------------------------------ the reports of a DRC run
def drc_run_cases(path: Path = CASES / "drc_run.tsv") -> list[Result]:
    """The DRC count gate on a finished run's folder (skald.drc.read_run, which step drc's
    runs end in): a report database holding the given number of items of one rule (the
    report as KLayout writes one), the complete deck logs of logs/drc_complete, the
    exit code; the report then 'whole', 'missing', 'cut' at half its bytes, 'no items'
    (its items section taken out), 'no rules' (its categories taken out) or 'empty'."""
    import klayout.db as db
    import klayout.rdb as rdb
    from .drc import read_run
    out = []
    with tempfile.TemporaryDirectory() as tmp:
        for n, (name, items, report, rc, expect, edge) in read_table(path, 6):
            where = f"{path.name}:{n}"
            d = Path(tmp) / name
            d.mkdir()
            for f in (CASES / "logs" / "drc_complete").glob("*.log.txt"):
                shutil.copyfile(f, d / f.name[:-len(".txt")])
            r = rdb.ReportDatabase("gate case")
            cat = r.create_category("M1.b")
            r.create_category("M1.a")
            c = r.create_cell("gate_case")
            for k in range(int(items)):
                it = r.create_item(c.rdb_id(), cat.rdb_id())
                it.add_value(db.DBox(k, 0, k + 0.1, 0.1))
            f = d / "gate_case_full.lyrdb"
            r.save(str(f))
            text = f.read_text()
            if report == "missing":
                f.unlink()
            elif report == "cut":
                f.write_text(text[:len(text) // 2])
            elif report == "empty":
                f.write_text("")
            elif report == "no items":
                f.write_text(re.sub(r" <items>.*</items>\n", "", text, flags=re.S))
            elif report == "no rules":
                f.write_text(re.sub(r" <categories>.*?\n </categories>\n", "", text, count=1, flags=re.S))
            elif report != "whole":
                raise CaseError(f"{where}: report {report!r} is not whole, missing, cut, empty, no items "
                                f"or no rules")
            res = read_run(d, "gate_case", int(rc))
            garbled = edge == GARBLED
            right = bool(res.problems) if garbled else (res.errors == int(items) and not res.problems)
            out.append(Result("drc-items", f"report {report}, {items} item(s), exit {rc}", expect, res.ok,
                              res.summary().replace("\n", "; "), edge, count_ok=right))
    return out


# ------------------------------------------------------------------ the Hdl21 snapshot
def snapshot_cases(path: Path = CASES / "snapshot.tsv") -> list[Result]:
    """Step hdl's check (skald.ci.netlist_snapshot: hdl/netlist.py --check in the Hdl21
    venv) against a copy of hdl/cells.json edited once (_edit_text)."""
    from .ci import netlist_snapshot
    from .tool import ToolError
    base = ROOT / "hdl" / "cells.json"
    text = base.read_text()
    out = []
    with tempfile.TemporaryDirectory() as tmp:
        for n, (old, new, expect, says, edge) in read_table(path, 5):
            f = Path(tmp) / f"cells_{n}.json"
            f.write_text(_edit_text(text, old, new, f"{path.name}:{n}"))
            try:
                ok, lines = netlist_snapshot(f, Path(tmp) / f"cells_{n}.check.log")
                detail = "; ".join(lines).replace(str(f), "the copy")
            except ToolError as e:         # the step fails on it (skald.tool)
                ok, detail = False, _raised(e)
            out.append(_says(Result("hdl-snapshot", f"{old!r} -> {new!r}", expect, ok, detail, edge), says))
    return out


# ------------------------------------------------------------------ the characterizer's walk
WALK_SLEW_NS = 0.05     # walk.tsv: the characterizer's slews [WALK_SLEW_NS], loads [WALK_LOAD_FF]
WALK_LOAD_FF = 2.0


def walk_cases(out_dir: Path, path: Path = CASES / "walk.tsv") -> list[Result]:
    """The loaded walk as the characterizer runs it (Characterizer._walk_caps, at typ, in
    an ngspice session) on a behavioural inverter (walk_cell.spice, edited once per case
    with _edit_text): its output follows its input a set delay later, on one edge only.
    The walk reads every output at WALK_CHECK of each step; an output not at its level
    there (skald.char.characterize.level_problem) stops the run."""
    from .char.cells import INVERTER
    from .char.characterize import Characterizer
    from .char.corners import CORNERS
    from .char.spice import Session
    base = (CASES / "walk_cell.spice").read_text()
    m = re.search(r"^\.subckt\s+(\S+)", base, re.M | re.I)
    if not m:
        raise CaseError(f"{CASES / 'walk_cell.spice'}: no .subckt")
    out = []
    for n, (old, new, expect, says, edge) in read_table(path, 5):
        d = Path(out_dir) / "walk" / f"case_{n}"
        d.mkdir(parents=True, exist_ok=True)
        net = d / "cell.spice"
        net.write_text(_edit_text(base, old, new, f"{path.name}:{n}"))
        ch = Characterizer(net, m.group(1), INVERTER, [WALK_SLEW_NS], [WALK_LOAD_FF], out_dir=d / "char",
                           workers=1)
        try:
            with Session(d / "session") as ses:
                caps, _ = ch._walk_caps(CORNERS["typ"], ses)
            res = Result("char-walk", f"{old!r} -> {new!r}", expect, True,
                         f"every step at its level; pins {', '.join(sorted(caps))}", edge)
        except (RuntimeError, ValueError) as e:
            res = Result("char-walk", f"{old!r} -> {new!r}", expect, False, str(e).split("; see ")[0], edge)
        out.append(_says(res, says))
    return out


# ------------------------------------------------------------------ count gates with the kit's tools
def _rule_items(text: str, where: str) -> dict[str, int]:
    """'-' (no item) or 'RULE=N,RULE=N' -> {rule: items}."""
    if text == "-":
        return {}
    out = {}
    for part in text.split(","):
        m = re.fullmatch(r"([\w.]+)=(\d+)", part)
        if not m or m.group(1) in out or int(m.group(2)) < 1:
            raise CaseError(f"{where}: items {text!r} are not '-' or RULE=N,RULE=N (N >= 1, each rule once)")
        out[m.group(1)] = int(m.group(2))
    return out


def drc_cases(views: Path, out: Path, path: Path = CASES / "drc.tsv") -> list[Result]:
    """The DRC count gate's cases in one kit DRC run, as CI's step drc runs its cells
    (skald.drc.run_drc_apart): each case a copy of a built cell with one box added,
    under the case's own name, the copies apart from each other, each item given to
    the copy it lies in; a case must get exactly the items it plants, rule by rule
    (one rule broken on one layer, the rest of the cell clean: that rule's items and
    no other)."""
    import klayout.db as db
    from . import template as T
    from .drc import gather_copies, run_drc_apart
    table = read_table(path, 10)
    have = {(f[2], f[7]) for _, f in table}
    lack = [f"{e} case on {la}" for la in DRC_LAYERS for e in ("fail", "pass") if (la, e) not in have]
    if lack:
        raise CaseError(f"{path}: no " + ", no ".join(lack))
    rows = []
    copies = {}
    for n, (name, cell, layer, x1, y1, x2, y2, expect, items, edge) in table:
        if edge not in (f"1 item on {layer}", INSIDE, GARBLED):
            raise CaseError(f"{path}:{n}: edge {edge!r} is not '1 item on {layer}', inside or garbled")
        if layer not in T.L:
            raise CaseError(f"{path}:{n}: unknown layer {layer!r}")
        if name in copies:
            raise CaseError(f"{path}:{n}: case {name} given twice")
        want = _rule_items(items, f"{path}:{n}")
        src = views / "cells" / cell / f"{cell}.gds"
        ly = db.Layout()
        ly.read(str(src))
        c = ly.cell(cell)
        if c is None:
            raise CaseError(f"{path}:{n}: no cell {cell} in {src}")
        c.shapes(ly.layer(*T.L[layer])).insert(db.Box(_um(x1), _um(y1), _um(x2), _um(y2)))
        d = out / "drc" / name
        d.mkdir(parents=True, exist_ok=True)
        ly.write(str(d / f"{cell}.gds"))
        copies[name] = (d / f"{cell}.gds", cell)
        rows.append((name, layer, expect, want, edge))
    run = out / "drc" / "apart"
    gathered = gather_copies(copies, run / "cases.gds")
    whole, per = run_drc_apart(gathered, list(copies), run)
    res = []
    for name, layer, expect, want, edge in rows:
        r = per[name]
        right = r.counts == want and not r.problems and not whole.problems
        got = " ".join(f"{k}={v}" for k, v in sorted(r.counts.items())) or "none"
        res.append(Result("drc-items", f"{name} ({layer}; items {got})", expect, r.ok,
                          r.summary().splitlines()[0] + ("" if right else " -- WRONG ITEMS (want "
                          + (" ".join(f"{k}={v}" for k, v in sorted(want.items())) or "none") + ")")
                          + "".join(f"; run: {p}" for p in whole.problems), edge,
                          count_ok=right))
    return res


def lvs_cases(views: Path, out: Path, path: Path = CASES / "lvs.tsv") -> list[Result]:
    """The kit LVS of a built cell against its CDL: as built, with two pin labels swapped
    in the layout (swap 'A,B'), or against an empty CDL (swap 'empty-netlist')."""
    from .damage import swap_labels
    from .lvs import run_lvs
    res = []
    for n, (name, cell, swap, expect, says, edge) in read_table(path, 6):
        d = views / "cells" / cell
        gds, cdl = d / f"{cell}.gds", d / f"{cell}.cdl"
        run = out / "lvs" / name
        if swap == "empty-netlist":
            run.mkdir(parents=True, exist_ok=True)
            cdl = run / f"{cell}.cdl"
            cdl.write_text("")
        elif swap != "-":
            a, b = swap.split(",")
            gds = swap_labels(gds, cell, a, b, run / f"{cell}.gds")
        try:
            r = run_lvs(gds, cdl, cell, run / "run")
            got = Result("lvs-verdict", f"{name} ({cell}, {swap})", expect, r.ok, r.summary(), edge)
        except (RuntimeError, ValueError, OSError) as e:
            got = Result("lvs-verdict", f"{name} ({cell}, {swap})", expect, False, _raised(e), edge)
        res.append(_says(got, says))
    return res


def xor_cases(views: Path, out: Path, path: Path = CASES / "xor.tsv") -> list[Result]:
    """The XOR gate (skald.xor_kit.compare, as CI's step xor calls it) on the built
    library or on a copy of a kit cell: 'library' the built library, with the kit cell
    (if any) planted in a copy of it; 'alone' a layout of the planted kit cell only;
    plant 'no-cells' a library with no cell at all (0 pairs compared: garbled).
    A change 'LAYER:x1,y1,x2,y2' (um) adds that box to the planted copy, a box that
    must change that layer's shapes; the case must find exactly 'equal' cells equal
    to a kit cell."""
    import klayout.db as db
    from . import template as T
    from .kit import stdcell_gds
    from .xor_kit import LAYERS, compare
    rows = read_table(path, 7)
    lack = [la for la in LAYERS if not any(r[3].startswith(f"{la}:") and r[4] == "pass" and r[5] == "0"
                                           for _, r in rows)]
    if lack:
        raise CaseError(f"{path}: no case where a kit cell's copy differs on {', '.join(lack)} alone "
                        f"and equals no kit cell (pass, 0 equal)")
    res = []
    lib = views / "gds" / "skald.gds"
    for n, (name, into, plant, change, expect, equal, edge) in rows:
        where = f"{path.name}:{n}"
        if into not in ("library", "alone"):
            raise CaseError(f"{where}: 'into' must be library or alone, not {into!r}")
        if into == "alone" and plant in ("-", "no-cells"):
            raise CaseError(f"{where}: a layout alone needs a kit cell to plant")
        if change != "-" and plant in ("-", "no-cells"):
            raise CaseError(f"{where}: a change needs a planted kit cell")
        gds = lib
        if plant == "no-cells":
            gds = out / "xor" / name / "skald.gds"
            gds.parent.mkdir(parents=True, exist_ok=True)
            db.Layout().write(str(gds))
        elif plant != "-":
            ly, kit = db.Layout(), db.Layout()
            if into == "library":
                ly.read(str(lib))
            kit.read(str(stdcell_gds()))
            if into == "alone":
                ly.dbu = kit.dbu
            kc = kit.cell(plant)
            if kc is None:
                raise CaseError(f"{where}: no kit cell {plant}")
            new = ly.create_cell(f"planted_{n}")
            new.copy_tree(kc)
            if change != "-":
                m = re.fullmatch(r"(\w+):([-\d.]+),([-\d.]+),([-\d.]+),([-\d.]+)", change)
                if not m or m.group(1) not in T.L:
                    raise CaseError(f"{where}: change {change!r} is not LAYER:x1,y1,x2,y2 of a known layer")
                li = ly.layer(*T.L[m.group(1)])
                before = db.Region(new.begin_shapes_rec(li)).merged()
                new.shapes(li).insert(db.DBox(*(float(m.group(k)) for k in range(2, 6))))
                if (db.Region(new.begin_shapes_rec(li)).merged() ^ before).is_empty():
                    raise CaseError(f"{where}: change {change!r} does not change {m.group(1)}")
            gds = out / "xor" / name / "skald.gds"
            gds.parent.mkdir(parents=True, exist_ok=True)
            ly.write(str(gds))
        npairs, hits = compare(gds)
        passed = npairs > 0 and not hits
        want = 0 if equal == "-" else int(equal)
        detail = f"{npairs} pairs, {len(hits)} equal" + (
            "" if len(hits) == want else f" -- WRONG COUNT (want {equal})")
        res.append(Result("xor-equal", f"{name} ({into}, planted {plant}, {change})", expect, passed,
                          detail, edge, count_ok=len(hits) == want))
    return res


def cage_cases(views: Path, out: Path, path: Path = CASES / "cage.tsv") -> list[Result]:
    """The cage check (skald.cage.check_cell) on a copy of a built cell: the mid-row opening
    of the left or right post line widened to SIZE nm ('left', 'right'), a notch of SIZE
    nm in the middle of the VSS bar ('bar'), the left VDD post drawn down to SIZE nm below
    the row's middle, into the VSS post line ('vdd-post'; a negative SIZE stops above it),
    or the prBoundary taken out ('no-boundary')."""
    import klayout.db as db
    from . import template as T
    from .cage import check_cell
    res = []
    for n, (name, cell, where, size, expect, edge) in read_table(path, 6):
        ly = db.Layout()
        ly.read(str(views / "cells" / cell / f"{cell}.gds"))
        c = ly.cell(cell)
        if c is None:
            raise CaseError(f"{path}:{n}: no cell {cell}")
        pb = ly.layer(*T.L["prBoundary"])
        bb = db.Region(c.begin_shapes_rec(pb)).bbox()
        g, p, mid = int(size), T.CAGE_POST_W // 2, T.ROW_H // 2
        li = ly.layer(*T.L["Metal2"])
        m2 = db.Region(c.shapes(li))
        if where in ("left", "right"):
            xe = bb.left if where == "left" else bb.right
            c.shapes(li).clear()
            c.shapes(li).insert(m2 - db.Region(db.Box(xe - p, mid - g // 2, xe + p, mid + g - g // 2)))
        elif where == "bar":
            xm, b = bb.center().x, T.CAGE_BAR_W // 2
            c.shapes(li).clear()
            c.shapes(li).insert(m2 - db.Region(db.Box(xm - g // 2, bb.bottom - b, xm + g - g // 2, bb.bottom + b)))
        elif where == "vdd-post":
            c.shapes(li).insert(db.Box(bb.left - p, mid - g, bb.left + p, bb.top))
        elif where == "no-boundary":
            c.shapes(pb).clear()
        else:
            raise CaseError(f"{path}:{n}: where must be left, right, bar, vdd-post or no-boundary")
        probs = check_cell(ly, c)
        res.append(Result("cage", f"{name} ({cell}, {where} {g} nm)", expect, not probs,
                          probs[0] if probs else "", edge))
    return res


# ------------------------------------------------------------------ all of it
TOOL_FREE = (tolerance_cases, equality_cases, stimulus_cases, cover_cases, order_cases, settled_cases,
             stage_cases,
             log_cases, ring_cases, bench_cases, pin_track_cases, half_cases, driver_cases, family_cases,
             lef_cases, layout_cases, drc_run_cases, spec_cases, *STEP_CASES, dc_corner_cases,
             post_corner_cases, lib_corner_cases, sta_corner_cases, block_path_cases)


def run(views: Path | None, out: Path) -> Report:
    """Every case (those needing the tools only with ``views``) and the registry's coverage."""
    rep = Report()
    for fn in TOOL_FREE + (steps_a_cases,) + STEP_B_CASES:
        try:
            rep.results += fn()
        except CaseError as e:
            rep.problems.append(str(e))
    if views is not None:
        for fn in (cage_cases, drc_cases, lvs_cases, xor_cases):
            try:
                rep.results += fn(Path(views), Path(out))
            except CaseError as e:
                rep.problems.append(str(e))
        for fn in (snapshot_cases, lambda: walk_cases(Path(out))):
            try:
                rep.results += fn()
            except CaseError as e:
                rep.problems.append(str(e))
        judged = {g.name for g in GATES}
    else:
        judged = {g.name for g in GATES if not g.tools}
        rep.not_judged = [g.name for g in GATES if g.tools] + [
            f"{g.name} ({', '.join(g.tool_terms)})" for g in GATES if not g.tools and g.tool_terms]
    rep.problems += coverage(rep.results, judged=judged, tools=views is not None)
    return rep


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--views", help="built views (skald.views --out); needed by the DRC, LVS, XOR cases")
    ap.add_argument("--out", default=str(ROOT / "build" / "gates"))
    ap.add_argument("--no-tools", action="store_true", help="only the cases that need no kit tool")
    a = ap.parse_args(argv)
    if not a.no_tools and not a.views:
        ap.error("--views is needed unless --no-tools")
    rep = run(None if a.no_tools else Path(a.views), Path(a.out))
    print("\n".join(rep.lines()))
    return 0 if rep.ok else 1


# ------------------------------------------------------------------ step checks (i19-gA)
def _kv(text: str, where: str) -> dict[str, str]:
    """'KEY=VALUE' words of a case's input ('-' for none)."""
    out = {}
    for w in text.split():
        if w == "-":
            continue
        k, eq, v = w.partition("=")
        if not eq:
            raise CaseError(f"{where}: {w!r} is not KEY=VALUE")
        out[k] = v
    return out


def _num(v: str):
    """A case's figure; a word stays a word (the gate's function must refuse it)."""
    try:
        return float(v)
    except ValueError:
        return v


def _lef_count(inp, old, new, where, tmp):
    from .ci import lef_count_problem
    name, drawn = inp.split()
    text = "" if name == "-" else (CASES / name).read_text()
    why = lef_count_problem(_edit_text(text, old, new, where), int(drawn))
    return why is None, why or ""


def _extraction(inp, old, new, where, tmp):
    """input: 'EXTRACTION SCHEMATIC' (files under tests/cases/, '-' for none); the
    case's edit applies to the extraction."""
    from .ci import cell_extraction_problems
    ext, sch = inp.split()
    d = Path(tmp) / where.replace(":", "_")
    d.mkdir()
    if ext != "-":
        (d / "tc2_pex.spice").write_text(_edit_text((ROOT / "tests" / "cases" / ext).read_text(), old, new, where))
    if sch != "-":
        (d / "tc2.spice").write_text((ROOT / "tests" / "cases" / sch).read_text())
    probs, _ = cell_extraction_problems(d, "tc2")
    return not probs, "; ".join(probs[:2])


def _drawing(inp, old, new, where, tmp):
    """input: 'STICK' (under tests/cases/, or a library cell's cells/NAME.stick); old: the
    edit of the drawing: 'W+N' (the
    builder's width N nm more), 'bridge' (Activ under the first gate without a P device,
    from the column before it to the one after), 'nomatch' (drawn without its 'match'
    lines, judged against the stick with them), 'garble' (the stick cut at half its
    text, through check_stick), or the layout edits of _edit_layout; new '-'."""
    import klayout.db as db
    from . import template as T
    from .drawcheck import check_stick, problems
    from .layout import build, new_layout
    from .stick import parse
    src = ROOT / inp if inp.startswith("cells/") else ROOT / "tests" / "cases" / inp
    if old == "garble":
        f = Path(tmp) / f"{src.stem}.stick"
        text = src.read_text()
        f.write_text(text[:len(text) // 2])
        probs = check_stick(f)
        return not probs, "; ".join(probs[:2])
    st = parse(src)
    ly = new_layout()
    if old == "nomatch":
        free = parse(src)
        free.match = []
        cell, b = build(free, ly)
    else:
        cell, b = build(st, ly)
    if old.startswith("W+"):
        b.W += int(old[2:])
    elif old == "bridge":
        c = next(c for c, k in enumerate(st.kinds) if k == "g" and not st.device(c, "P"))
        cell.shapes(ly.layer(*T.L["Activ"])).insert(db.Box(b.x[c - 1], T.P_BASE - 300, b.x[c + 1], T.P_BASE))
    elif old != "nomatch":
        if _edit_layout(ly, cell, old, where):
            raise CaseError(f"{where}: a drawing case does not write a file")
    probs = problems(st, ly, cell, b)
    return not probs, "; ".join(probs[:2])


def _dual_match(inp, old, new, where, tmp):
    """input: the sticks of the dual-rail cells (under tests/cases/, ',' between, '-'
    none); the case's edit applies to each."""
    from .ci import unmatched_duals
    sticks = {}
    for i, name in enumerate(x for x in inp.split(",") if x != "-"):
        f = Path(tmp) / f"{where.replace(':', '_')}_{i}.stick"
        f.write_text(_edit_text((ROOT / "tests" / "cases" / name).read_text(), old, new, where))
        sticks[f"dual {i}"] = f
    bad = unmatched_duals(sticks)
    return not bad, ", ".join(bad)


def _driver_fit(inp, old, new, where, tmp):
    """input: 'rise=S,S.. fall=S,S.. tail=T' (the recorded edges' 20-80 % times in ns, '' none;
    each edge's 99.9 % point T slews after its 50 % point); old: the table slews (ns, ',')."""
    from .char.driver import recording_problems
    kv = _kv(inp, where)
    tail = _num(kv.get("tail", "2"))
    rec = {"corner": "case", "driver": "case"}
    for d in ("rise", "fall"):
        rec[d] = [{"slew_ns": _num(x), "shape": [(0.0, 0.5), (tail, 0.999)]}
                  for x in kv.get(d, "").split(",") if x]
    probs = recording_problems(rec, [float(x) for x in old.split(",")])
    return not probs, "; ".join(probs[:2])


def _code_spread(inp, old, new, where, tmp):
    from .ci import code_spread
    f = Path(tmp) / f"{where.replace(':', '_')}.json"
    f.write_text(_edit_text((CASES / inp).read_text(), old, new, where))
    ln, why = code_spread(f)
    return why is None, why or ln


def _cage_defined(inp, old, new, where, tmp):
    """input: the sticks drawn into one library GDS (under tests/cases/, ','); old: the
    names of the definitions (',', '-' none); new: 'garble' cuts the GDS at half its bytes."""
    from .ci import cage_library
    from .layout import build, new_layout, write_atomic
    from .stick import parse
    ly = new_layout()
    top = None
    for name in inp.split(","):
        top, _ = build(parse(ROOT / "tests" / "cases" / name), ly)
    gds = Path(tmp) / f"{where.replace(':', '_')}.gds"
    ly.write(str(gds))
    if new == "garble":
        data = gds.read_bytes()
        gds.write_bytes(data[:len(data) // 2])
    _, probs = cage_library(gds, [x for x in old.split(",") if x != "-"])
    return not probs, "; ".join(probs[:2])


def _swing_kinds(inp, old, new, where, tmp):
    """input: a CDL text ('\n' a new line), read as step lvs reads each schematic."""
    from .ci import _cdl_devices, device_kind_problems
    f = Path(tmp) / f"{where.replace(':', '_')}.cdl"
    f.write_text(_edit_text(inp.replace("\\n", "\n"), old, new, where))
    kinds: dict[str, set[str]] = {}
    for dev in _cdl_devices(f):
        kinds.setdefault(dev, set()).add("case")
    probs = device_kind_problems(kinds)
    return not probs, "; ".join(probs)


def _dc_controls(inp, old, new, where, tmp):
    """input: 'which=removed|load ok=0|1 op=TROUBLE,.. drop=MV' (a key left out: the
    result lacks it); old: the limit in mV.  'which=removed netlist=FILE output=NET':
    the device removal itself on a netlist under tests/cases/ (a DcTestError: not caught)."""
    from .ci import load_past_caught, removed_caught
    from .dctest import DcTestError, output_device_removed
    kv = _kv(inp, where)
    if "netlist" in kv:
        try:
            output_device_removed(ROOT / "tests" / "cases" / kv["netlist"], "tc2", kv["output"],
                                  Path(tmp) / f"{where.replace(':', '_')}.spice")
        except DcTestError as e:
            return False, f"not run: {e}"
        return True, "removed"
    r = {}
    if "ok" in kv:
        r["ok"] = kv["ok"] == "1"
    if "op" in kv:
        r["op_trouble"] = [x for x in kv["op"].split(",") if x]
    if "drop" in kv:
        r["drop_mv"] = _num(kv["drop"])
    caught = (removed_caught if kv.get("which") == "removed" else load_past_caught)(r, float(old))
    return caught, "caught" if caught else "NOT CAUGHT"


def _compare(inp, old, new, where, tmp):
    """input: the figure kind (delay, capacitance, leakage, interp); old: the reference,
    new: the candidate."""
    from .compare_check import INTERP_REL, LEAK_REL, SIM_ABS_PS, SIM_REL, near
    rel, abs_ = {"delay": (SIM_REL, SIM_ABS_PS), "capacitance": (SIM_REL, 0.0), "leakage": (LEAK_REL, 0.0),
                 "interp": (INTERP_REL, 1e-3)}[inp]
    ok = near(_num(new), _num(old), rel, abs_)
    return ok, ""


def _nokit(inp, old, new, where, tmp):
    """input: the exit code; old: the output ('\n' a new line)."""
    from .ci import says_nokit
    return says_nokit(int(inp), old.replace("\\n", "\n")), ""


def _kit_tools(inp, old, new, where, tmp):
    """input: 'pdk=empty|env missing=T,.. flow=dir|file|unset py=X.Y.Z' (pdk: skald.kit.pdk_root
    with PDK_ROOT an empty folder, or the run's own); old: a tool's answer to its version query ('\n' a new line)."""
    import os
    from .ci import TOOL_VERSIONS, kit_problems, version_answer
    from .kit import pdk_root
    kv = _kv(inp, where)
    probs = []
    if kv.get("pdk") == "env":
        try:
            pdk_root()
        except Exception as e:            # NoKit: step kit fails
            probs.append(_raised(e))
    elif kv.get("pdk") == "empty":
        d = Path(tmp) / "empty_pdk_root"
        d.mkdir(exist_ok=True)
        was = os.environ.get("PDK_ROOT")
        os.environ["PDK_ROOT"] = str(d)
        try:
            pdk_root()
        except Exception as e:            # NoKit: step kit fails
            probs.append(_raised(e))
        finally:
            if was is None:
                del os.environ["PDK_ROOT"]
            else:
                os.environ["PDK_ROOT"] = was
    missing = set(x for x in kv.get("missing", "").split(",") if x)
    flow = kv.get("flow", "dir")
    fh = None if flow == "unset" else str(Path(tmp) / f"{where.replace(':', '_')}_flow")
    if flow == "dir":
        Path(fh).mkdir(exist_ok=True)
    elif flow == "file":
        Path(fh).write_text("")
    probs += kit_problems({t: t not in missing for t in TOOL_VERSIONS}, fh, fh is not None and Path(fh).is_dir(),
                          tuple(int(x) for x in kv.get("py", "3.11.0").split(".")))
    if version_answer(old.replace("\\n", "\n")) is None:
        probs.append("the version query printed nothing")
    return not probs, "; ".join(probs)


_STEPS_A = {"lef-count": _lef_count, "extraction": _extraction, "drawing": _drawing, "dual-match": _dual_match,
            "driver-fit": _driver_fit, "code-spread": _code_spread, "cage-defined": _cage_defined,
            "swing-kinds": _swing_kinds, "dc-controls": _dc_controls, "compare-check": _compare,
            "compare-interp": _compare, "nokit": _nokit, "kit-tools": _kit_tools}


def steps_a_cases(path: Path = CASES / "steps_a.tsv") -> list[Result]:
    """The cases of the step checks of views, char, cage, lvs, dc, compare, nokit and kit
    (table steps_a.tsv: gate, input, old, new, expect, edge; each gate's reader above says
    what its fields are), each through the very function its step calls.  A function that
    raises is a fail (the step fails on it)."""
    out = []
    with tempfile.TemporaryDirectory() as tmp:
        for n, (gate, inp, old, new, expect, edge) in read_table(path, 6):
            where = f"{path.name}:{n}"
            fn = _STEPS_A.get(gate)
            if fn is None:
                raise CaseError(f"{where}: gate {gate!r} has no reader here")
            name = " ".join(x for x in (inp, "" if old == "-" else f"{old!r}", "" if new == "-" else f"-> {new!r}")
                            if x)[:120]
            try:
                ok, detail = fn(inp, old, new, where, tmp)
            except CaseError:
                raise
            except Exception as e:               # the step's function raised: the step fails
                ok, detail = False, _raised(e)
            out.append(Result(gate, name, expect, ok, detail, edge))
    return out


# ------------------------------------------------------------------ step checks (i19-gB)
# The judging of steps balance, rings (FO4), flow (the STA's inputs, the make's logs) and
# unit, each a pure function the step calls, fed the cases of steps_b.tsv (columns: gate,
# case, a, b, expect, edge; what a and b hold per gate in the table's header); and the
# postlayout gate's pipeline-stage mirror limit (post_stage_corners.tsv).
def post_stage_corner_cases() -> list[Result]:
    """Gate postlayout on a pipeline stage: MIRROR_REL's 5 % (base post_base_stage.json)."""
    return post_corner_cases(CASES / "post_stage_corners.tsv", CASES / "post_base_stage.json",
                             {t: POST_TERMS[t] for t in ("mirror-arc", "mirror-image")})


def _nums(text: str, where: str) -> list:
    """'1.2,-,nan,word' -> [1.2, None, nan, 'word'] (a word: the check's to refuse)."""
    out = []
    for w in text.split(","):
        if w == "-":
            out.append(None)
            continue
        try:
            out.append(float(w))
        except ValueError:
            out.append(w)
    return out


def step_b_cases(path: Path = CASES / "steps_b.tsv") -> list[Result]:
    from .balance import settle_problem
    from .fo4 import FO4Error, judge as fo4_judge
    from .flow import FlowError, stage_log_problems, stage_seconds, sta_inputs
    from .inventory import Row, judge_cases
    out = []
    with tempfile.TemporaryDirectory() as tmp:
        for n, (gate, case, a, b, expect, edge) in read_table(path, 6):
            where = f"{path.name}:{n}"
            edge = _row_edge(gate, edge, expect, where)
            a, b = a.replace("\\n", "\n"), b.replace("\\n", "\n")
            d = Path(tmp) / f"case_{n}"
            d.mkdir()
            try:
                if gate == "balance-settle":
                    v, u, vdd = _nums(a, where)
                    why = settle_problem(v, u, vdd, int(b))
                    ok, detail = why is None, why or "settled"
                elif gate == "fo4-settle":
                    f = dict(zip(("d1", "d2", "v0", "v1", "v2"), _nums(a, where)))
                    got = fo4_judge({k: x for k, x in f.items() if x is not None}, float(b), case)
                    ok, detail = True, f"rise {got['rise']:.3g} ps, fall {got['fall']:.3g} ps"
                elif gate == "flow-sta-inputs":
                    if a != "-":
                        (d / "6_final.sdc").write_text(a)
                    if b != "-":
                        (d / "6_final.spef").write_text(b)
                    sta_inputs(d)
                    ok, detail = True, "SDC and SPEF with parasitics"
                elif gate == "flow-log":
                    logs = d / "logs"
                    if b != "-":
                        logs.mkdir()
                        for k in ([] if a == "-" else a.split(",")):
                            (logs / f"{k}_1_step.log").write_text(f"step {k}\n{b}\n")
                    probs = stage_log_problems(stage_seconds(logs), logs)
                    ok, detail = not probs, probs[0] if probs else "every stage's log has its time"
                elif gate == "unit-judge":
                    rows = [Row(i, [], "t", 1) for i in ([] if a == "-" else a.split(","))]
                    junit = d / "junit.xml"
                    if b != "-":
                        junit.write_text(b)
                    lines, probs = judge_cases(junit, rows)
                    ok, detail = not probs, probs[0] if probs else lines[0]
                else:
                    raise CaseError(f"{where}: gate {gate} has no reader here")
            except (FO4Error, FlowError, ValueError, TypeError) as e:
                ok, detail = False, _raised(e)
            out.append(Result(gate, f"{case}: {a[:30]!r} {b[:30]!r}", expect, ok,
                              detail.replace(tmp, "<tmp>"), edge))
    return out


STEP_B_CASES = (post_stage_corner_cases, step_b_cases)


if __name__ == "__main__":
    sys.exit(main())
