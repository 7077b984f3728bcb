name = "dual_unknown_key"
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

[dual]
encoding = "1of2"

[dual.pairs]
A = ["A0", "A1"]
B = ["B0", "B1"]
Z = ["Z0", "Z1"]

[dual.function]
Z = "A*B"
