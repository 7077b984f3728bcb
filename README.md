# Skald

Balanced dual-rail, quasi-delay-insensitive (QDI) standard cells and shuttle test
structures for IHP SG13G2, with proof of how fast they cycle after extraction.
Everything is Python 3.11: layout with `klayout.db`, schematics in Hdl21 with
ihp-hdl21, simulations in ngspice, place and route in OpenROAD (ORFS).

## The cells

Twenty cells, named in the kit's style (`skald_<function>_<drive>`), each carried from
stick file, Hdl21 module and definition through DRC, LVS, extraction, characterization,
Liberty/LEF/Verilog, an abutment array and a routed block (`python3 -m skald.cells`
lists them):

| cell | class | what | nearest kit cell |
|---|---|---|---|
| `skald_c2_1` | logic | Muller C-element, static, weak keeper | sg13g2_and2_1 |
| `skald_ac2_1` | logic | asymmetric C-element: Q rises once A and P are high, falls once A is low | sg13g2_and2_1 |
| `skald_or4_1` | logic | four-input OR (the dual-rail output stage) | sg13g2_or4_1 |
| `skald_san2_1` | logic, dual-rail | SecLib's dual-rail AND (SAN2), Z = A.B: inputs A0 A1 B0 B1, outputs Z0 (false) Z1 (true), four-phase, both rails low as the spacer; a half-gate drawn R0 and mirrored, its crossing nets closed by minimum poly jumpers, its OR stage programmed by vias | sg13g2_and2_1 |
| `skald_snor2_1` | logic, dual-rail | SecLib's dual-rail NOR (SNOR), Z = !A.!B: the same drawing (template `dual2`), another via program | sg13g2_nor2_1 |
| `skald_san2na_1`, `skald_san2nb_1` | logic, dual-rail | Z = !A.B and Z = A.!B: the same drawing, other via programs | sg13g2_nor2b_1 |
| `skald_wchb_1` | logic, pipeline stage | weak-conditioned half-buffer (WCHB), one dual-rail bit: left pair L0 L1 in, right pair R0 R1 out (R<k> = C(L<k>, RE)), right enable RE in (the next stage's LE), left enable LE = !(R0+R1) out, reset RN (active low) in; resets empty; a half-gate drawn R0 and mirrored, RE, RN and LE on the axis | (none in the kit) |
| `skald_wchbt0_1`, `skald_wchbt1_1` | logic, pipeline stage | the same drawing (template `wchb`), another via program: resets holding a token of value 0 (R0 high) or 1 (R1 high); the stage after it must reset empty | (none in the kit) |
| `skald_inv_1`, `_2`, `_4` | logic | inverters | sg13g2_inv_1, _2, _4 |
| `skald_buf_2` | logic | buffer | sg13g2_buf_2 |
| `skald_tiehi_1`, `skald_tielo_1` | tie | tie-high, tie-low (output through a device) | sg13g2_tiehi, sg13g2_tielo |
| `skald_tap_1` | tap | substrate and well tie, two sites | (none in the kit) |
| `skald_fill_1`, `_2`, `_4` | fill | fills of 1, 2, 4 sites | sg13g2_fill_1, _2, _4 |

The three pipeline stages are one via-programmed template too, `cells/templates/wchb.stick`:
each rail's two reset gates are programmed onto the reset or a supply, so a rail resets
low (spacer) or high (a token). A ring is started with K tokens by placing K token
stages, each followed by an empty one (`docs/rings.md`).

The four dual-rail cells are one via-programmed template, `cells/templates/dual2.stick`,
each cell's stick file naming it and giving only its program (docs/stick_format.md,
"Templates"); the complements (NAND, OR, A + !B, !A + B) are the same cells with Z0 and
Z1 swapped. The template is drawn so that every input code loads what it switches
alike, the balance SecLib measures (its section 3.4): the four C-elements are copies of
one drawing (two mirror images placed at the same pitches, stick `match`, and their
images), each NOR2 of the OR stage has every input at both ends of its series stacks, the
C outputs run as Metal2 lines of equal length, and P0L runs over a VDD line as P0R is
coupled to P1L across the crossbar. On the schematic the members' metric is at most
0.005 %; extracted it is 1.5 to 2.8 %, not yet within the 0.05 % target (UNMET.md,
`balance-target`): the crossbar's own coupling is not matched (CI step balance of the
fresh-clone CI run of commit df1f4c8, 2026-12-18, `bash .ci/run`; Dual-rail cells,
"Balance of the dual2 members"). A cell is three files that share its name: `cells/<cell>.stick` (layout),
its Hdl21 module in `hdl/skald_cells.py` (schematic) and `cells/<cell>.toml`, its
definition: class, drive, pins and directions, function or state table, nearest kit cell,
where the damage tests cut and, for a tie, its stated DC test
(`docs/cell_definition.md`). Every step, test and report reads the definitions; nothing
under `skald/` names a cell, so a new cell touches no file there. A definition that
disagrees with its stick file or schematic stops the build with the file and line, before
anything is written. `docs/reports/cells_vs_kit.md` sets each cell beside its kit
neighbour (area, delay, transition, input capacitance, leakage, all delays also in FO4).
Every report in `docs/reports/` opens with the run that made it (`skald.runinfo`: the
commit, marked when the tree had uncommitted changes, or `unknown` with the reason when
git cannot tell; the UTC date; the command, `$SKALD_RUN_COMMAND` when set, else the
process's own command line). The committed ones are copies from the fresh-clone CI run
of commit a0c638f on 2026-12-18 (`bash .ci/run`, steps compare, rings, postlayout and
balance; `postlayout.md` holds the step's report of each stage, the central cells first);
`montecarlo.md` is the copy of the `make montecarlo` run its head names, and `bench.md`
that of the `python -m skald.char.bench` run its head names.

## Two commands, on a fresh machine

    make            # sets up the machine and builds every cell and view into build/
    make test       # the CI check; .ci/run calls exactly this

`make` is incremental: a second `make` draws, extracts and characterizes again only the
cells whose stick file, definition, template, Hdl21 module or view code changed since
they were built into `build/` (`skald.stamps`), and rewrites the library files (GDS, LEF,
Liberty, Verilog); it prints a line per cell as the cell finishes and a summary at the
end. Both commands run as many jobs as the cores they may use (`nproc`; `JOBS=` sets
another count). In a fresh clone of commit a0c638f on two cores (`taskset -c 2,3 make`,
2026-12-18) the first `make` took 718 s (set-up 39 s, every view 679 s), a second one 3 s,
and one after a line was added to `cells/skald_c2_1.stick` 7 s (that cell drawn,
extracted and characterized again, the library files rewritten).

Both first run `tools/setup.sh`: it looks up every tool the project runs on PATH
(make, git, tclsh, KLayout, Magic, ngspice, Icarus Verilog, Yosys, OpenROAD, OpenSTA),
installs the missing ones that Debian packages with `apt-get` (after `apt-get update`),
names any tool still missing (OpenROAD and OpenSTA are not Debian packages) and stops;
it checks that `$FLOW_HOME` holds ORFS and `$PDK_ROOT/ihp-sg13g2` the kit (default
`/opt/pdk`; no kit says `nokit`); then it makes the project's venv `.venv` from
`requirements.txt` and the Hdl21 venv `.venv-hdl` from `hdl/requirements.txt`, both
pinned, with Python 3.11. Everything Skald runs in Python runs in `.venv`; the kit's
`run_drc.py` and `run_lvs.py` run in `$PYTHON_EXE` when it is set, else in `.venv` too
(it pins klayout). What it cannot install (OpenROAD, OpenSTA, ORFS, the kit) it names
and stops; nothing else is needed. `make views` copies the
regenerated LEF, Liberty and Verilog over the committed ones in `lef/`, `lib/` and
`verilog/`; `make rings` runs the ring's sign-off step (the layout, the proof) and copies
its report to `docs/reports/rings.md`; `make montecarlo` runs 200 mismatch samples of
SecLib's metric on skald_san2_1 and on a WDDL AND of kit cells into
`docs/reports/montecarlo.md`; `make bench` characterizes the library once more and
reports the CPU seconds per table point beside the old way's committed figure
(`docs/reports/bench.md`; it never gates).

## Layout of the repository

| path | what |
|---|---|
| `cells/*.stick`, `cells/*.toml` | one stick file (format: `docs/stick_format.md`) and one definition (`docs/cell_definition.md`) per cell |
| `cells/templates/*.stick` | via-programmed templates: the drawing a family of cells shares (`dual2`: the two-input dual-rail gate; `wchb`: the pipeline stage) |
| `skald/cells.py` | reads and checks the definitions; the logic of each cell |
| `skald/dual.py` | the logic of a dual-rail cell derived from its `[dual]` pairs and function: state tables, four-phase sequences, arcs, walk |
| `cells/pending/` | definitions waiting for their stick file (not in the library until they move to `cells/`; none today) |
| `hdl/skald_cells.py` | one Hdl21 module per cell: the schematic, written apart from the layout |
| `skald/template.py`, `docs/template.md` | the row template: 5.04 um rows, `SkaldSite`, rails, cage, NWell edge, taps |
| `skald/stick.py`, `skald/layout.py` | stick reader and stick-to-layout generator (klayout.db) |
| `skald/drawcheck.py` | a cell's drawing against its stick file: gates on the strips the stick gives them, Metal2 spacing, no notch, no zero-area box, whole sites, matched runs |
| `skald/spice_writer.py`, `hdl/netlist.py` | CDL (M-lines, for LVS) and ngspice netlists from the Hdl21 modules |
| `skald/drc.py`, `skald/lvs.py` | the kit's `run_drc.py --no_density` (both decks flat; on a layout of 0.1 mm2 or more the maximal deck deep, through `skald/drc_decks.py`, which runs each deck in its own mode with `run_drc.py`'s own functions) and `run_lvs.py --run_mode=deep`, verdicts read from reports and logs |
| `skald/pex.py` | Magic extraction (C mode) |
| `skald/char/`, `skald/liberty.py`, `skald/verilog_model.py` | ngspice characterization, Liberty (NLDM, statetable), Verilog with specify |
| `skald/lef.py` | LEF abstracts from the layout (pins are their pin shapes; other metal and the compartment's Metal2 are OBS) and their check against the layout |
| `skald/cage.py` | the Metal2 cage check on every cell, array and routed block |
| `skald/stage.py` | the logic of a pipeline stage derived from its `[stage]` table: statetable, the environment's moves, walk from reset, arcs |
| `skald/ring/`, `docs/rings.md`, `docs/ring_layout.md` | the self-timed ring of pipeline stages: description and netlists, layout (two folded rows, Metal3/Metal4 routing over the cells), ngspice runs, the stage bench, the throughput model, the hold check, the gate, the report; `skald.ring.step` is CI's step `rings` and `make rings` |
| `skald/family.py` | a template's family: every pair of members XORed, only the programming vias may differ (`docs/dual_rail.md`) |
| `skald/balance.py` | SecLib's metric of balance for each dual-rail cell: the relative difference of the charge drawn from its own supply between two events that differ in one input's value, every pair of events that share one input, extracted and schematic, kit-inverter drivers and loads |
| `skald/montecarlo.py` | the Monte Carlo of that metric (the kit's per-device mismatch) on a dual-rail cell beside a WDDL AND of kit cells (`make montecarlo`) |
| `skald/mirror.py`, `skald/pinrel.py`, `docs/dual_rail.md` | dual-rail cells: the XOR of a cell against its mirror about x = W/2 (the generator's crossing jumpers may differ and, beyond the spec's words, its one-sided programming vias) and the pin relation of each input pair recomputed from the LEF |
| `skald/flow.py`, `flow/` | ORFS place and route of a block of our cells, DRC and LVS of its merged GDS, a path through each cell type |
| `skald/block.py` | the block's netlist (`flow/skald_block.v`) written from the definitions (the flow adds the tap cells with OpenROAD's `tapcell` and the fill cells): every cell with logic, ties driving inputs they do not decide, dual-rail cells chained on dual-rail signals (`<sig>_0` false rail, `<sig>_1` true rail) and the check of those rules |
| `skald/array.py` | the abutment array: every cell beside every other and itself, all four orientation pairs, each row once unflipped and once flipped |
| `skald/compare.py`, `skald/fo4.py`, `skald/compare_check.py` | each cell beside its nearest kit cell, kit cells characterized in the same run; FO4 of our inverter and of sg13g2_inv_1; the independent check of that report |
| `skald/density.py` | transistor count of a cell from a SPICE/CDL netlist (m= and gate fingers counted) and transistors per mm2; the report's density table and the kit's mean |
| `skald/dctest.py`, `skald/ties.py`, `skald/nodevice.py` | the stated checks of cells without logic: a tie holds its rail under load; tap ties are N+ in the well and P+ in the substrate; no transistor, VDD apart from VSS |
| `spec.toml`, `skald/spec.py` | the spec values (corners, RC pairing, block SDC, derates, limits, table indices, thresholds, CI order, the hang guard of every tool run) and the check that every consumer uses them (`python3 -m skald.spec --cases`) |
| `skald/sta.py` | OpenSTA scripts written from `spec.toml`, and the verdict read from OpenSTA's output |
| `skald/libcheck/` | the independent check of every Liberty entry (kit-inverter drivers, ideal capacitors of the table loads, ngspice against OpenSTA), written apart from `skald/char` |
| `skald/gates.py`, `tests/cases/gates/` | every gate CI applies, with committed cases just past each edge of its limit (each side, each kind, each term), just inside it, and with its input removed or garbled; a gate that lacks one fails the step |
| `tools/setup.sh`, `requirements.txt` | fresh-machine set-up: tools, `.venv`, `.venv-hdl` |
| `skald/ci.py` | the CI steps, their checks and wall times |
| `skald/tool.py` | every external tool run (KLayout decks, Magic, ngspice, OpenROAD, OpenSTA, Icarus, git, CI's own subprocesses): a run that cannot start, exits with an error, hangs (the hang guard, `spec.toml` [ci] `tool_guard_minutes`) or writes no log or report it must fails with the tool, the reason and its log |
| `lef/`, `lib/`, `verilog/` | committed views (CI checks they equal the regenerated ones) |
| `UNMET.md` | the one list of what is not met: every item of the spec not yet built, every figure not reached, every test case of ours that fails |
| `inventory.toml`, `skald/inventory.py` | the spec inventory: an entry per item of the spec, `built` with the CI steps that prove it or `unmet` with its row in `UNMET.md`, judged after every CI run (`python3 -m skald.inventory` checks it without a run) |
| `tests/cases/` | inputs written for this project; `tests/fixtures/` files taken from elsewhere |

## Packages
Our own Python packages (klayout, pytest and their dependencies) are pinned in
`requirements.txt` and live in `.venv`. Hdl21, ihp-hdl21 and vlsirtools 7.0.0 are served
on PyPI under those names and are pinned in `hdl/requirements.txt` (with their
dependencies); they live in `.venv-hdl`, made by `hdl/setup_venv.sh` (called by
`tools/setup.sh`). Hdl21 has no CDL writer and writes X-lines only, so the netlists are
written from the Hdl21 modules by our plain writer (`skald/spice_writer.py`), which also
works from the committed snapshot `hdl/cells.json` when the venv is absent.

## Spec values
`spec.toml` holds the values the spec and the library set: each corner (model section,
supply, temperature, Liberty name, the kit Liberty it is compared with, its RC pairing),
the RC corner (Magic's nominal `ngspice()` style and ORFS's one RCX rules file: the kit
offers no RC corner to ORFS, so both built corners pair with the nominal one), the block's
SDC, derates (none: 1.0), limits (max_transition, max_capacitance), table indices and
thresholds. The characterizer, the views, the STA scripts and the flow read it; CI's
`spec` step compares it with what is really used (both Liberty files, the SDC, config.mk
and the platform config, the STA scripts, the decks, the extraction script, the routed
run's SDC) and runs one case per value that changes it and must be caught.

## Characterization
`skald/char` measures every table point on the Magic-extracted netlist in ngspice (one
thread a run). The measured input edge has the shape of a kit inverter's output in a
chain (`skald/char/driver.py`: the kit neighbour of our inverter of drive 1, two like
stages each loaded by the same capacitor, recorded once per corner; the recorded edge
nearest in 20-80 % time is stretched to the table's slew), not a linear ramp: a cell in
a block sees such edges, and the independent check (kit-inverter drivers) showed that a
linear ramp put the fast cells' output transitions up to 40 % off (the run that showed it
is not recorded: commit 76bcd12 of 2026-12-16 added the figure without naming it). Pin
capacitance is the charge each single-input change draws, every change of a walk through
the reachable states on an instance of its own, from the DC state before it. An arc run's time step is at
most a tenth of the measured ramp and at most 5 ps, and the run stops once every
measurement is taken (`.option autostop`): against the 0.67-2 ps steps used before, no
table figure moved by more than 0.33 ps (1.8 % of a 11 ps transition of skald_inv_2), and
a dual-rail cell characterizes in about a third of the time. The runs behind these
figures are not recorded: commit 5b5a50b of 2026-12-17 added them without naming a run,
and commit 3f86514 (the change itself) gives skald_san2_1's ngspice time as 830 s before
and 258 s after, its figures within 0.7 %, without naming its run either.

The runs are batched (`skald/char/spice.py`, `Session`): an ngspice process in pipe mode
runs a group of arcs at one corner (their setups in one circuit, each arc's slews in the
arc's circuit, the sources changed by `alter` between runs), and one each runs the walk
and the leakage. What is simulated is what each run folder's `deck.cir` gives alone; only
the parse and expansion of the kit's models (each transistor instance of the kit's
subcircuits carries its own model cards) is not repeated: 0.52 s before 0.97 s of
analysis in a measured deck of skald_san2_1 (three instances), against under 0.01 s for
ngspice's start-up with the kit's `.spiceinit` (ngspice 45 `.option acct`, a deck of CI
step char at commit dfa4d1f, 2026-12-18). The step char run alone on the same extracted
views (2 workers, 2026-12-18) at commit dfa4d1f and at commit fffdefb (this change) wrote
the same Liberty to the last digit and the same characterization records; `make bench`
reports the CPU seconds per table point, before and after ("Characterization benchmark:
CPU seconds per table point").

Dual-rail cells (a definition with `[dual]`, docs/cell_definition.md) are characterized
under the four-phase protocol (`skald/dual.py`): one arc from each input rail to each output
rail it can switch for each complete input code through which it switches it, the rising
edge with the other pairs already valid with the code's values, the falling edge with them
already back at spacer (the code then held inside the cell); pin capacitance over every
four-phase step; leakage of
every four-phase state at its DC operating point, the stored state (which C-element holds)
taken from a transient of the walk (`.nodeset` on every node). The Liberty cell has one
statetable with a node per output rail (`I<rail>`), each output naming its node with
`internal_node`; the Verilog model follows that statetable.

Where more than one code switches an output rail from one input rail, the Liberty holds
a timing group per code for the rising output, its `when` (and the same condition as
`sdf_cond`) the other input rails at the code's values (`"!A0&A1"`: A valid at 1), and
after them a default group without `when` holding the worst (largest) of the codes at
each table point, delay and transition: the rise over the codes' groups, the fall over
the codes measured one by one (a fall happens with the other pairs back at spacer, so no
condition on the pins can tell its codes apart). A tool that takes one table per pair of
pins takes the default. OpenSTA 3.1.0 reads the groups without a warning; without case
analysis it times the worst of them (the default), with the other inputs set by
`set_case_analysis` the group whose `when` holds (and then not the default, its fall
included), with every `when` false the default alone. The Verilog model writes a code's
group as `if (~A0&A1) (B0 => Z0)` and the default as `ifnone`, which Icarus applies to
the return to spacer. The spread of a member's evaluation delay over its codes
(`skald.spread`: (max - min) / min of the codes' cell_rise at each table point, the
largest over the points and arcs) is reported by CI's step `char` for each built corner
against the target of `spec.toml` `[dual_timing]`, not gated.

## Leakage convention
Every `leakage_power` and `cell_leakage_power` is the power the VDD rail supplies in a DC
state, VDD x I(VDD); current drawn through the input pins is the driving cells' and is not
counted (the Liberty comment says so).

## What CI checks (`make test` -> `python3 -m skald.ci`)
CI runs in the spec's order, in two stages. Stage 1 takes the central cells (the kinds
`spec.toml` `[ci] central_kinds` names: the C-elements, the dual-rail cells and the
pipeline stages) through every per-cell step, and the routed block; stage 2 starts only
when every step of stage 1 has passed, and takes the other cells through the same steps,
with the checks of the whole library (the abutment array with its DRC, LVS and cage, the
ties' DC test). A failure in stage 1 ends the run with its reason. The characterization
takes every cell in stage 1, since the routed block places every cell and needs each
one's Liberty. Within a stage, steps run as many at a time as the cores found, each in
its own folder under `build/ci/`, ngspice on one thread, every cell taken from the
definitions, each step as soon as the steps it needs have passed (the layout checks and
the Liberty check need the layout and extraction only, not the characterization); CI
prints each step's wall time as it ends, and a table of every step, its stage and time:
- kit and tools present; every view rebuilt from source in two steps, `views` (layout,
  netlists, LEF, Magic extraction; every cell's drawing against its stick file,
  `skald.drawcheck`; every extraction's devices against its schematic, each kind's count,
  W and L, on every build (a mismatch fails the build); every
  C-element's extraction with one driver node per output, carrying capacitance) and `char`
  (characterization, Liberty, Verilog), with
  the time of each cell's extraction and characterization; the kit inverter's recorded
  edges that shape the characterizer's input edges (`skald.char.driver`) are made once
  per corner for the whole run and checked against the table slews (a recorded edge
  within 15 % of each from 0.05 ns up, 2.1 times below; every edge with its tail);
- kit DRC (`--no_density`, zero items, every deck log completed) on every cell, in one run
  with the cells 20 um apart (past the reach of every rule of the deck, the latch-up
  distance LU.a included) and each report item given to the cell it lies in (a cell with
  items DRC'd again alone for its report), and on
  the abutment array (every cell beside every other and itself, in all four orientation
  pairs, each row once unflipped and once flipped about x; a Metal3 strap joins the VDD
  rails as a power grid would);
- kit LVS (deep mode, verdict from the log) of each cell with devices and of the array
  against the Hdl21 CDL; the stated no-logic check of taps and fills; the Metal2 cage of
  every cell, of the array and of the routed block;
- the stated DC test of each tie (its output within `[dc] max_drop_mv` of its rail with
  `[dc] load_ua` drawn, typ and slow) and its controls, each of which must fail: its
  output's device removed from the extracted netlist, twenty times its load;
- each logic cell's Magic-extracted netlist against its Verilog model at typical and slow,
  on a stimulus written from its logic that takes every single-input change from every
  reachable state (checked apart from how it is made), with extracted delays beside
  schematic (`docs/reports/postlayout.md` is one run's report); on the schematic, the
  codes of a dual-rail arc within 0.5 % of each other and each arc of a dual-rail cell
  or stage within 10 % (a stage's 5 %) of its image with every pair's rails swapped;
- committed LEF (checked against the layout too), Liberty and Verilog against the
  regenerated ones, and one arc of every logic cell re-simulated (delay and transition);
- the independent check of the committed Liberty (`skald.libcheck`: every arc, both edges,
  at a fixed set of table points named in `spec.toml` `[libcheck]` (each table's four corners
  and its centre), through kit-inverter drivers and ideal capacitors of the table loads, ngspice against OpenSTA, each
  timing group with a `when` selected by `set_case_analysis` of the cell's other inputs and
  compared with the changes made through its code, a group several codes reach with the worst
  of them (every code simulated); capacitance
  by charge; leakage by DC operating point; the order of each arc's two edges; each cell timed at
  the input slew its simulation had; damaged copies each caught);
- each cell beside its nearest kit cell, the kit cells characterized and the FO4 of our
  inverter and of sg13g2_inv_1 measured in the same run (`docs/reports/cells_vs_kit.md` is
  one run's report), and every figure of that report checked by other means in the same
  step (`skald.compare_check`: plain decks of the first input's arcs, the pin capacitance
  and the leakage of every single-rail cell and kit cell, the FO4 chain of our inverter,
  the kit inverter's FO4 against the figure of the project notes, the kit Liberty read
  and interpolated apart, transistors counted apart, a dual-rail cell's figures against
  its Liberty; each with a control that must miss);
- OpenSTA on the Liberty with constraints from `spec.toml`; the spec comparison with its
  one-value cases; an ORFS block of every cell with logic (ties included, netlist from the
  definitions), the tap cell placed by OpenROAD's `tapcell` and the fill cells, with
  DRC, LVS, cage and STA of its merged GDS and a check that the final ODB, merged GDS
  and CDL hold every logic, tie and tap cell, and a path through each
  logic cell type (the dual-rail cells on dual-rail nets); XOR against every kit cell;
- each half-gate cell XOR its own mirror about x = W/2, per layer: only the crossing
  jumpers and the one-sided programming vias may differ, and CI lists them
  (`skald.mirror`, `docs/dual_rail.md`). The spec's words let the crossing jumpers alone
  differ; the check also lets the Via1 of a programming site drawn on one side only
  differ, a departure from the spec (UNMET.md). A template member's program selects its
  function, and where its half and its mirror are programmed differently the member is
  not its own mirror at those vias: the four `dual2` members (their halves make the two
  different rails of the function) and the token stages `skald_wchbt0_1` and
  `skald_wchbt1_1` (one rail resets high, the other low); `skald_wchb_1` is programmed
  alike on both sides. The family check and kit LVS hold those vias to the program; the
  dual-rail pin relation (routing translation and the cell's glide reflection of each
  input pair) recomputed from the built and the committed LEF, with the routing offsets
  for which it holds (`skald.pinrel`); every input pin of every cell a 0.20 um Metal2
  strip on the first track inside the left or the right edge, from both LEFs
  (`skald.pinrel.edge_inputs`);
- each template's members XORed pairwise: they differ only in the Via1 of the sites their
  programs differ on, and each member's vias are exactly its program; CI lists every
  differing site (`skald.family`, `docs/dual_rail.md`);
- the self-timed ring of the pipeline stages (`skald.ring.step`, `docs/rings.md`,
  `docs/ring_layout.md`): the 8-stage ring laid out as one layout, kit DRC and LVS as a
  whole (and the 16-stage ring's), the cage, its hierarchical Magic extraction; the
  rings of K = 1 to 4 tokens simulated in ngspice at typ and slow on the schematic
  cells, the extracted cells and the extracted ring layouts (K = 4 must deadlock); the
  cycle time each K predicts from one stage's forward and backward delays (measured on
  a bench of five stages) within 5 % of every simulation (`spec.toml` `[ring]`), cycle
  times also in FO4 of the kit inverter measured in the same run and in transitions per
  cycle, the toggle rate of one rail; the hold check (a C-element holds both values at
  DC while its inputs disagree) and a copy with one keeper removed, caught; a stage's
  enable wired to the wrong side, caught by LVS of the ring (`docs/reports/rings.md` is
  one run's copy);
- the balance of each dual-rail cell on SecLib's metric ("Security Evaluation of a
  Balanced Quasi-Delay Insensitive Library (SecLib)", section 3.4, Table 1): for each
  input pair arriving last, each of its values and each other pair, the relative
  difference of the charge drawn from the cell's own supply between that other pair
  valid at 0 and at 1, extracted and schematic, typ, each input rail driven and each
  output rail loaded by kit inverters of multiplicity 3 and 8, with a verdict line per
  cell against the target of `spec.toml` `[balance]`; then three Monte Carlo samples
  (the kit's per-device mismatch) of the cell with the WDDL AND's function and of a
  WDDL AND of kit cells, run twice (one process, and one process per sample) to show
  the same seeds give the same numbers, and once more by the command `make montecarlo`
  runs (`python -m skald.montecarlo`, 3 samples), whose report must parse to the same
  figures (`skald.balance`, `skald.montecarlo`;
  `docs/reports/balance.md` and `docs/reports/montecarlo.md` are one run's copies, the
  latter of 200 samples, as `make montecarlo` runs them); reported, never gated;
- damaged copies through the definitions, on every cell they fit: spacing cut, only
  contact removed, inner node cut, two inputs swapped in the layout (LVS) and in the
  schematic (the extracted simulation against the model, where the logic tells the two
  apart), LEF pin moved and grown, cage post removed and bar shortened, Liberty delay
  halved; a crossing jumper deleted (LVS and the mirror check), a dual-rail pin moved by
  one grid step (the pin relation); on every template member a programming via moved to
  the neighbouring site, a programming via missing and the template with two programs at
  once (LVS and the family check); a kit cell copied into the library under a name of
  ours and moved off the origin (the XOR against every kit cell must name it); on every
  cell with devices the damages LVS alone must catch: one device's W, and apart its L,
  just past the kit LVS's tolerance in the reference CDL (the deck sets none for MOS
  devices, so KLayout's default applies: 1e-6 of the value, "LVS Compare", section
  "Tolerances" of KLayout's documentation), with the copy just inside, which must match,
  and two ports swapped in the cell's .SUBCKT line inside the CDL of an abutment array of
  the cell, whose LVS connects instances by position (the undamaged array must match).
  Which damage fits which cell is `skald.damage.DAMAGES`: a damage that does not fit a
  cell says why (its reason for that kind of cell); the step fails when a damage fits no
  cell, a misfit has no reason, a fitting damage cannot be made, or a cell with devices
  takes no damage of a kind the spec lists.  A catch is the check's verdict on the copy:
  for LVS the log's mismatch line (no log or no verdict is a failure, not a catch), for
  DRC items of a report whose decks completed, for the Liberty checks a copy they could read;
  every copy's first line (a GDS's library name) says it is a deliberate test bug;
- every gate's cases just past and just inside its limit (`skald.gates`); a missing kit
  says `nokit`; the Hdl21 snapshot against the modules, and the fallback writer and Hdl21's
  own netlister against them on every cell (`hdl/netlist.py --check`); the unit tests,
  which run small cases of their own (made-up cells, stick files and netlists under
  `tests/cases/`, tables of one or two points, a made-up recording of the driver edges)
  and no check of a library cell that a step above makes; none reads a view of the run.
After the steps, the spec inventory is judged against the run (`skald.inventory`): a
built entry whose step did not run and pass, or did not print the line its proof names,
fails CI, as do an unmet entry without its row in `UNMET.md` and a row that no entry
names. The unit step reads pytest's JUnit report: a test case that fails passes the
step only as a row of `UNMET.md`, and a listed case that passes fails it. CI prints each
step's result and wall time, then `UNMET.md` and the count of its rows.
