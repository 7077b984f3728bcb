name = "dual_pair_badname"
class = "logic"
drive = 1
description = "x"

[pins]
A0 = "input"
A1 = "input"
Z0 = "output"
Z1 = "output"

[dual.pairs]
A = ["A0", "A1"]
"Z out" = ["Z0", "Z1"]

[dual.function]
"Z out" = "A"
