name = "dual_not_table"
class = "logic"
drive = 1
description = "x"
dual = "A*B"

[pins]
A0 = "input"
A1 = "input"
Z0 = "output"
Z1 = "output"
