name = "dual_pin_twice"
class = "logic"
drive = 1
description = "x"

[pins]
A0 = "input"
A1 = "input"
B0 = "input"
B1 = "input"
Z0 = "output"
Z1 = "output"

[dual.pairs]
A = ["A0", "A1"]
B = ["A1", "B1"]
Z = ["Z0", "Z1"]

[dual.function]
Z = "A*B"
