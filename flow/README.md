# Skald block flow (ORFS on IHP SG13G2)

The block here is `skald_block.v`: every Skald cell with logic, three of each, ties
included (each tie drives an input its constant does not decide), chained oldest signal
first. Dual-rail cells (a definition with `[dual.pairs]`) are chained the same way on
dual-rail signals: each input pair takes both rails of one signal (`<sig>_0` the false
rail, `<sig>_1` the true rail; primary ones `din<k>` and `dout<k>`), a rail never
reaches a single-rail input and no tie or single-rail net reaches a rail (the rules are
in `skald/block.py`, and `python3 -m skald.block --check` checks them on the committed
netlist). `python3 -m skald.block` writes it from the cell definitions (`cells/*.toml`);
`skald.flow` refuses to run when the committed file differs from what the definitions
give. The routed block also holds the tap cell (class tap): it is no part of the
netlist (it has no logic), the flow places it at floorplan with OpenROAD's `tapcell`
(28 taps in this core, see `tapcell.tcl` below). It is structural, so ORFS only copies it
(`SYNTH_NETLIST_FILES`) and Yosys does no synthesis. The constraints are in
`skald_block.sdc`: a virtual clock `vclk` (2 ns) with input and output
delays, so that the input-to-output paths get timed. Its values are the
`[sdc]` table of `spec.toml`; the file stays committed (ORFS reads it through
`SDC_FILE`, and a user can read or run it without Python), and
`python3 -m skald.spec` checks each of its values against the spec, as it
checks this `config.mk` and the platform config below. The design settings are
in `config.mk`: die 151.2 x 100.8 um, core 110.88 x 60.48 um (12 rows x 231
sites), both on the 3.36 um grid, and `OR_SEED = 42`. With the 48 cells (twelve of them
the 39.84 um dual-rail cells) and the 28 tap cells OpenROAD's tapcell places, ORFS's
report gives design area 3743 um2, 56 % utilization, in the fresh-clone CI
run of commit df1f4c8 (2026-12-18, `bash .ci/run`, step flow; DRC 0 items, LVS match).

Pipeline stages (a definition with `[stage]`) make one pipeline after the dual-rail
cells: each stage's left pair takes the oldest dual-rail signal, its right enable the
left enable of the stage it feeds (a port `re<k>` for the last), its left enable goes
to the stage before (a port `le<k>` for the first), every reset to the port `rn`
(`skald/block.py`, `stage_problems`). The handshake is a loop through the stages'
timing arcs (RE -> R, L -> LE); OpenSTA breaks such loops where it must.

## Run

    python3 -m skald.build                       # GDS, LEF, cell CDLs
    # Liberty: skald.char + skald.liberty write -> build/lib/skald_typ_1p20V_25C.lib
    python3 -m skald.flow --out build/flow

`skald.flow` prints the cell count (tap and fill cells apart), the core area,
whether the block holds every cell it must, the DRC count, the LVS
verdict, the worst STA path and the wall time of each step. It exits non-zero
if any of these happens: a make step fails, an output is missing, a port has
no label, a logic, tie or tap cell of the definitions has no instance in the
final ODB, the merged GDS or the CDL (or the ODB or CDL hold a cell no
definition names), the DRC finds any item or a deck does not complete, LVS does not
match, STA reports no path, or a logic cell type has no through-report with a path
through an instance of it and an arrival time (`skald.flow.through_problems`). The cell
check and the path per cell type are the gates `block-cells` and `block-paths` of
`skald.gates` (`tests/cases/gates/block_cells.tsv`, `paths.tsv` on a report written for
the tests, `paths_base.txt`). In the CI run of commit c2486c1 (2026-12-17,
`bash .ci/run`, step flow; two cores, another step running beside it) it took 323.2 s,
106.2 s of them in ORFS's finish step, 90.8 s in routing and 64.7 s in the kit DRC. The
inputs can be changed with `--lef --gds --cells --lib --slow-lib`.

Steps and outputs (everything goes under `--out`, which is outside git):

| step | what | output |
|---|---|---|
| platform | copy of `$FLOW_HOME/platforms/ihp-sg13g2`, adapted (below) | `platform/` |
| synth … finish | one `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk PLATFORM_DIR=… WORK_HOME=… NUM_CORES=2 OR_SEED=42 synth floorplan place cts route finish`; old results are deleted first. One make, not one per stage: ORFS's synthesis target (its canonicalized RTLIL) is never written when the netlist is only copied, so a make per stage ran every earlier stage again. Each stage's time is the sum of its ORFS step logs' elapsed times | `results/ihp-sg13g2/skald_block/base/6_final.{odb,gds,v,spef}`, `make/flow.log` |
| cdl | `write_cdl -include_fillers -masters <cell CDLs>` from `6_final.odb`, then the cell subcircuits are appended to it | `lvs_in/skald_block.cdl` |
| labels | copies `6_final.gds` to `lvs_in/skald_block.gds`. Pin text on datatype 16 is moved to 25 and 2 (this ORFS already writes 2 and 25, so nothing moves). It fails if any port lacks a datatype-25 label | `lvs_in/skald_block.gds` |
| drc | `skald.drc` (kit `run_drc.py --no_density`), the same as `python3 -m skald.drc <gds> --top skald_block --run-dir <out>/drc` | `drc/` |
| lvs | `skald.lvs` (kit `run_lvs.py --run_mode=deep`) | `lvs/` |
| sta | `sta` on the script `skald.sta` writes (`sta.tcl`): the Liberty of the spec's `flow.sta_corner` (typ), `6_final.v`, `6_final.sdc`, `6_final.spef` (a missing SDC or SPEF, or a SPEF without a `*D_NET`, fails the step; never the committed SDC without parasitics), `report_checks` | `sta_report_checks.txt` |

The GDS copy is named after the top cell because the kit LVS names its log
after the GDS file, and `skald.lvs` looks for `<top>.log`.

## What the platform copy changes, and why

`skald/flow.py` writes the copy at run time. No kit or ORFS file is
committed.

* **Nothing from the kit cell library is copied.** `lib/`, `gds/`, `cdl/` and
  `verilog/` are left out, and of `lef/` only `sg13g2_tech.lef` is kept. So no
  kit tie, buffer, tap or fill cell can get into the block. `config.mk` is
  written fresh. It sets `SC_LEF` to `skald.lef`, the Liberty files to ours,
  `GDS_FILES` to `skald.gds`, `CDL_FILE` to the cell CDLs, `PLACE_SITE` to
  `SkaldSite`, `FILL_CELLS` to the fill cells (class fill, widest first) and
  `DONT_USE_CELLS` to the fills and taps. It leaves `TIEHI`, `TIELO`,
  `MIN_BUF` and `ABC_DRIVER` unset.
* **`make_tracks.tcl`:** horizontal layers (Metal1, 3, 5) get a 0.42 pitch,
  which gives 12 tracks per 5.04 um row. Vertical layers (Metal2, 4) get a 0.48
  pitch with offset 0, which is where the Metal2 pins are. TopMetal tracks are
  as in the kit.
* **`pdn.tcl`:** the grid has a TopMetal1/TopMetal2 ring and stripes, and
  followpins over the rails, **on Metal2 (0.40 um, over the cage bars), not
  Metal1**. Each cell already ties its 0.44 um Metal1 rails to the Metal2 bars
  with a Via1 every 0.48 um.
  * With Metal1 followpins and a Metal1-to-TopMetal1 connection, the PDN's
    Via1 arrays under the stripes overlap those cell vias, and kit DRC reports
    V1.a = 72 and V1.b = 38 (counts of a run whose commit and command are not
    recorded: commit ca475a0 of 2026-12-16 added them with the flow).
  * pdngen will not accept followpins on both Metal1 and Metal2 without a
    Metal1-Metal2 connection (PDN-0192).
  * So the PDN connects Metal2 to TopMetal1, and the Metal1 rails are the
    cells' own, joined by abutment. The rows are full because fill cells
    close every gap.
  * The stripe pitch is 20.16 um at offset 5.04, not the kit's 75.6 / 13.6.
    With the kit values, a 40.32 um core fails with PDN-0185 (a pitch of
    75.6 needs about 54 um; a run whose commit and command are not recorded,
    commit ca475a0 of 2026-12-16 added it). With 20.16, that core gets one VDD
    and one VSS stripe on each TopMetal layer.
* **`tapcell.tcl`:** `tapcell -distance 26.88 -tapcell_master <the tap cell>`, the
  tap cell being the one definition of class tap (`skald_tap_1`; the name comes from
  the definitions, `skald/flow.py` names no cell). This is how ORFS platforms with a
  tap cell place theirs: a checkerboard, one tap every 53.76 um in a row, the rows
  shifted by 26.88 um against their neighbours, the bottom and top rows one every
  26.88 um, each tap on a site (26.88 um is 56 sites and lies on the 3.36 um grid). The
  distance leaves 52.80 um between two taps of a row, room for the widest cell (a
  dual-rail cell, 39.84 um; at 20.16 um, 39.36 um were left and detailed placement
  failed with DPL-0036 on the redrawn dual-rail cells: a run of `python -m skald.flow`
  on the views of commit 299b436, 2026-12-18; `tests/test_flow_tap.py` holds the widest cell of the committed LEF to
  it). The Skald cells carry their own rail ties, so the distance is no
  latch-up limit: the tap cell is there as a library user places it, so that the
  routed block, its DRC and its LVS hold every cell of the library. `tapcell`
  also cuts the rows around blockages (none here); no endcap cell is used. A library
  without a tap cell gets only `cut_rows`; one with more than one stops the flow
  (`tapcell` places one master). In the kit LVS the tap cell, like the fill cells,
  holds no device, so it appears in the GDS and the CDL the LVS reads but not in the
  compared netlists.
* **`cells_latch.v`** is empty (Skald has no latch). **`cells_clkgate.v`** maps
  `OPENROAD_CLKGATE` to a wire (Skald has no clock-gate cell).
* **No buffers, ties or diodes in the library**, so these steps are turned off
  or made no-ops:
  * `no_buffering.tcl`, sourced by the `PRE_FLOORPLAN`, `PRE_RESIZE` and
    `PRE_GLOBAL_ROUTE` hooks, replaces ORFS's `repair_timing_helper` and
    `repair_design_helper` with a message. Otherwise `repair_timing` and
    `repair_design` stop with RSZ-0022 "no buffers found".
  * `no_cts.tcl` (the `PRE_CTS` hook) replaces `clock_tree_synthesis`, which
    stops with RSZ-0110 because there is no clock buffer. The replacement
    fails if any clock has a real source pin, and skips if all clocks are
    virtual, as they are in Skald's asynchronous blocks.
  * `DONT_BUFFER_PORTS=1` (no port buffers) and `GPL_TIMING_DRIVEN=0` (timing
    mode calls `remove_buffers` and repair).
  * `SKIP_REPAIR_TIE_FANOUT=1` (there is no tie cell), and
    `SKIP_CTS_REPAIR_TIMING=1` and `SKIP_INCREMENTAL_REPAIR=1` (both need
    buffers).
  * `SKIP_ANTENNA_REPAIR=1`: there is no diode cell. The router's antenna
    check still runs, and reported 0 net and 0 pin violations in the CI run of
    commit c2486c1 (2026-12-17, `bash .ci/run`, step flow).
* **Fill cells go in before routing.** `pre_grt.tcl` runs `filler_placement`
  with the fill cells ahead of global routing, and ORFS's own fill step after
  routing then places 0. A fill cell carries the Metal2 cage, and its posts
  sit at x = 0.48 k, which is exactly on the Metal2 tracks. When the fill went
  in after routing (the ORFS default), the router had already run Metal2 wires
  through empty sites and across rails. The fill posts and bars then shorted
  them: one run's LVS merged VDD, VSS, a4 and a8 into one net.
* `IO_PLACER_V/H` are Metal4 and Metal3. `CORE_MARGIN` is 20.16. The RC file,
  `fastroute.tcl`, the `.lyt`/`.lyp`, `fill.json` and the RCX rules are the
  kit's copies. The ORFS KLayout DRC deck is not used: sign-off is the kit
  deck, run by `skald.drc`.
