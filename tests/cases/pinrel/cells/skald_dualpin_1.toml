# A dual-rail cell definition for the pin-relation tests (tests/test_pinrel.py):
# only what skald.pinrel reads ([pins] and [dual.pairs]).
name        = "skald_dualpin_1"
class       = "logic"
drive       = 1
description = "Pin-relation test macro (tests/cases/pinrel/*.lef)"

[pins]
A0 = "input"
A1 = "input"
B0 = "input"
B1 = "input"
Z0 = "output"
Z1 = "output"

[dual.pairs]
A = ["A0", "A1"]   # [false rail, true rail]
B = ["B0", "B1"]
Z = ["Z0", "Z1"]
