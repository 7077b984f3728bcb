"""Independent check of every Liberty entry type (issue 5, item 7).

Written apart from skald.char: its own benches, walk and measurements.  For
every cell of a Liberty that has timing, at each corner:

* benches from the cell's Magic-extracted netlist, each input driven by a
  chain of kit inverters fed by an ideal ramp, every output loaded by an
  ideal capacitor of the table point's load (bench.py), so that slew and load
  come near the table point; one bench per point of a fixed set named in
  spec.toml ([libcheck] table_points: each table's four corners and its centre,
  by position; points.py), and the Liberty and its damaged copies are judged at
  exactly those points;
  the inputs walk through every single-input change from every reachable
  state of the Liberty's function/statetable; ngspice .meas gives the 50 %
  delay pin -> output, the output transition and the charge into each pin;
* OpenSTA on the same circuit as a Verilog netlist (kit Liberty + ours, the
  chain input transition equal to the ramp) gives arrival and slew at the
  cell's pins through edge-specific path queries;
* delay = arrival(out) - arrival(pin) vs t50(out) - t50(pin); transition =
  output slew; capacitance by charge/VDD against capacitance, rise/fall and
  both ends of each range; leakage by DC operating point, VDD rail only;
  area against the LEF SIZE; max_transition / max_capacitance present and
  positive; every other entry of a cell fails the check (libview.KNOWN).
* a dual-rail cell (its definition's [dual] pairs: the Liberty does not say
  which pins pair up) is walked by the four-phase protocol only (logic.moves:
  a spacer pair arrives while the outputs are low, a valid one returns once
  they are high); its outputs follow their statetable nodes (internal_node);
  each leakage state is simulated once per complete code it can hold (the
  internal state no pin shows), each reached by ideal sources and held at its
  DC point from every node of that walk (.nodeset), the `when` value being
  their mean.
  Its timing groups with a ``when`` (one per input code of an arc that several
  codes switch, skald.liberty) are each timed by OpenSTA with the cell's other
  inputs set (set_case_analysis) to their values before the simulated change, so
  that OpenSTA takes the group whose when holds (every when false: the group
  without when); a group that changes through more than one code reach (the
  return to spacer, whose code is held inside the cell, and the default group's
  rise, timed once more with every when false) is compared with the worst of
  those codes' simulated figures (each code the mean of its samples), and every
  code through which the pin switches the output must be among them
  (logic.held_codes follows the code along the walk).  The structure: per arc one
  group without when, whose tables are the worst of the conditional groups' at
  every point, whens over the other inputs that never hold together, each with the
  same condition as its sdf_cond.

* a pipeline stage (its definition's [stage] table: which pins are the left
  pair, the right pair, the enables and the reset) is walked by its
  neighbours' moves from reset only (logic.StageProtocol); its statetable may
  say X only where those moves never go; its Liberty logic must give the
  outputs its definition gives on every move from reset; every output carries
  the table's load; a pin's capacitance is the mean over its distinct changes
  (reachable state, edge); its leakage states are reached by the moves.

Public API:
    run(views_dir, lib_paths, lef, run_dir, workers=2, definitions=None, points=TABLE_POINTS) -> Result
    check_liberty(result_sims, lib_path, lef=None, cells=None) -> list[str]
    within(kind, sim, lib) -> bool ; LIMITS
    damage.run_damages(result_sims, lib_path, out_dir, lef=None, only=None, extra=True, workers=1)
        -> list[Outcome]   (Outcome.ok, .line(); the first is the undamaged control,
        checked whole; each damaged copy is checked on the cell it damages)

CLI: python3 -m skald.libcheck --views DIR --lib typ=PATH --lib slow=PATH --lef PATH
     --out DIR [--workers 2] [--damage]
"""
from .check import Result, check_liberty, compare, load_sims, run, save_sims, simulate  # noqa: F401
from .tolerance import LIMITS, within  # noqa: F401
