name = "dual_not_logic"
class = "tie"
drive = 1
description = "x"

[pins]
Z0 = "output"
Z1 = "output"

[dual.pairs]
Z = ["Z0", "Z1"]

[dual.function]
Z = "1"
