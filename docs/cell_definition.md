# Cell definitions (`cells/<cell>.toml`)

A cell is three files that share its name: its stick file (`cells/<cell>.stick`, the
layout), its Hdl21 module (`hdl/skald_cells.py`, the schematic) and its definition
(`cells/<cell>.toml`, what the cell is). Every step, test and report reads the
definitions; none names a cell. Adding a cell adds these three and touches nothing
under `skald/`. `skald/cells.py` reads and checks them (`python3 -m skald.cells` lists
the library and checks every definition).

Names follow the kit: `skald_<function>_<drive>`.

## Keys

    name        = "skald_inv_1"     must equal the file name and the stick's 'cell' line
    class       = "logic"           logic | tie | tap | fill: sets what is built and
                                    checked (logic: characterized, simulated against
                                    its model, in the block; tie: its DC test, in the
                                    block; tap, fill: physical only, dont_use) and the
                                    LEF class (CORE, CORE TIEHIGH/TIELOW, CORE WELLTAP,
                                    CORE SPACER)
    drive       = 1                 drive strength (the _N of the name)
    description = "Inverter"        one line for reports
    kit         = "sg13g2_inv_1"    the nearest kit cell, set beside ours in the
                                    comparison report (omit when there is none)
    kit_pins    = { A = "A", Y = "Y" }   our pin = the kit cell's pin (with kit)

    [pins]                          signal pins and directions, in port order;
    A = "input"                     VDD and VSS follow them (not listed)
    Y = "output"

    [logic]                         class logic and tie
    Y = "!A"                        combinational: the Liberty function of each output
                                    (names, ! * + ^, parentheses, 0, 1)
  or, for a cell that holds state (one state variable, the output follows it):
    output = "Q"
    state  = "IQ"
    table  = ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]
                                    Liberty statetable rows: one L/H/- per input in
                                    [pins] order, the current state L/H/-, the next
                                    state L/H/N (N: no change)

    [dual.pairs]                    a dual-rail cell (class logic, no [logic]): every
    A = ["A0", "A1"]                signal pin in exactly one pair [false rail, true
    B = ["B0", "B1"]                rail], both rails of a pair of one direction;
    Z = ["Z0", "Z1"]                spacer = both rails low (four-phase protocol)
    [dual.function]
    Z = "A*B"                       each output pair as a function of the input pairs
                                    (names of input pairs, as in [logic]); each output
                                    rail must be reached by some complete input code.
                                    The logic is derived (skald/dual.py): one state
                                    table per output rail over all input rails (next H
                                    on a complete code whose value is that rail, L when
                                    every input rail is low, N otherwise), state node
                                    I<rail>; the four-phase sequences; the timing arcs

    [stage]                         a dual-rail pipeline stage (class logic, no [logic],
    left         = ["L0", "L1"]     no [dual]): a weak-conditioned half-buffer of one
    right        = ["R0", "R1"]     dual-rail bit.  left: input pair, right: output pair
    right_enable = "RE"             [false rail, true rail]; right_enable: input, the next
    left_enable  = "LE"             stage's left enable; left_enable: output, high while
    reset        = "RN"             both right rails are low; reset: input, active low;
    reset_to     = "spacer"         what the stage holds while reset: "spacer" (both
                                    rails low), 0 or 1 (a token of that value: its rail
                                    high).  The logic is derived (skald/stage.py):
                                    R<k> := C(L<k>, RE), LE = !(R0+R1); a rail that resets
                                    high needs RE high meanwhile (X in the statetable
                                    otherwise), so in a ring a token stage is followed by
                                    one that resets empty; the environment's moves, the
                                    walk from reset and the arcs (RN falling included)

    [damage]                        where the damage tests cut (each key optional)
    contact = "A"                   the gate whose only poly contact is removed (LVS)
    inner   = "Xn"                  the inner net whose Metal1 run is cut (LVS)
    swap    = ["A", "P"]            two inputs whose order matters, swapped: in the
                                    layout (LVS) and in the schematic (extracted
                                    simulation against the model)
                                    (a key left out: CI step damage prints why the damage
                                    does not apply, the reason skald.damage.DAMAGES gives
                                    for the cell's kind; with no reason for it the step
                                    fails)

    [dc]                            class tie: the stated DC test
    load_ua     = 10                current drawn from (tie-high) or pushed into
                                    (tie-low) the output
    max_drop_mv = 20                the output stays within this of its rail

## What is checked, with file and line in every error
- the file is TOML, `name` equals the file name, `class` is known, `drive` a positive
  whole number;
- the pins equal the stick file's `pin` lines (names and directions) and the port order
  of the stick file and of the schematic (`hdl/cells.json`) is the pins', then VDD VSS;
- a logic cell has a function for every output and nothing else, or a state table
  whose rows have one entry per input; every name in a function is an input;
- a tie has one output whose function is `1` or `0`; tap and fill cells have no pins
  and no devices;
- a dual-rail cell is of class logic and has [dual] instead of [logic]: [dual] holds
  `pairs` and `function` only; each pair lists two different pins of [pins] and is named
  by a plain name that is no pin; the pairs cover every pin once; both rails of a pair
  have one direction; there is an input and an output pair; [dual.function] gives a
  function for each output pair and nothing else, naming only input pairs, and no
  function is constant over the complete codes (then one rail would never rise); no pin
  is named like a state node I<output rail>;
- a pipeline stage is of class logic and has [stage] instead of [logic] (and no [dual]):
  [stage] holds exactly left, right, right_enable, left_enable, reset and reset_to; left
  and right list two different pins each; left, right_enable and reset are inputs,
  right and left_enable outputs; together they name every pin once; reset_to is
  "spacer", 0 or 1; no pin is named like a state node I<right rail>;
- `kit` names a cell of the kit's Liberty and `kit_pins` maps every pin onto one of its
  pins; damage nets are nets of the stick file.
A definition that fails any of these stops the build before anything is written.

## A definition waiting for its layout
`library()` reads `cells/*.toml` and needs each cell's stick file. A definition whose
stick file has not landed yet waits in `cells/pending/` (read by its tests only); it
moves to `cells/` (`git mv cells/pending/<cell>.toml cells/`) in the commit that adds
`cells/<cell>.stick`.
