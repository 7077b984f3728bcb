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

    [damage]                        where the damage tests cut (each key optional)
    contact = "A"                   the gate whose only poly contact is removed (LVS)
    inner   = "Xn"                  the inner net whose Metal1 run is cut (LVS)
    swap    = ["A", "P"]            two inputs whose order matters, swapped: in the
                                    layout (LVS) and in the schematic (extracted
                                    simulation against the model)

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
- `kit` names a cell of the kit's Liberty and `kit_pins` maps every pin onto one of its
  pins; damage nets are nets of the stick file.
A definition that fails any of these stops the build before anything is written.
