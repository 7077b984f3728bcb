# tsw_1 -- a made-up pipeline stage for the ring simulation tests (not a library cell):
# the WCHB's logic, one dual-rail bit; resets holding a token of value 1 (R1 high).  Its netlist
# (tsw_1.spice) is behavioural but for each rail's output inverter and keeper.
name        = "tsw_1"
class       = "logic"
drive       = 1
description = "Made-up WCHB-like stage for the ring simulation tests; resets holding a token of value 1 (R1 high)"

[pins]
L0 = "input"
L1 = "input"
RE = "input"
RN = "input"
R0 = "output"
R1 = "output"
LE = "output"

[stage]
left         = ["L0", "L1"]
right        = ["R0", "R1"]
right_enable = "RE"
left_enable  = "LE"
reset        = "RN"
reset_to     = 1

[damage]
swap = ["L0", "L1"]
