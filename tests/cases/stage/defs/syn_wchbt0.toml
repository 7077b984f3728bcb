# syn_wchbt0 -- the token stage written for the tests of the characterizer
# (tests/cases/stage/syn_wchb.spice; not a Skald cell): a weak-conditioned half-buffer
# of one dual-rail bit that resets holding a token of value 0, defined as the
# library's stages are (docs/cell_definition.md, [stage]).
name        = "syn_wchbt0"
class       = "logic"
drive       = 1
description = "Weak-conditioned half-buffer written for the tests; resets holding a token of value 0 (R0 high)"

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
reset_to     = 0
