name = "dual_node_clash"
class = "logic"
drive = 1
description = "x"

[pins]
A0 = "input"
A1 = "input"
IZ0 = "input"
B1 = "input"
Z0 = "output"
Z1 = "output"

[dual.pairs]
A = ["A0", "A1"]
B = ["IZ0", "B1"]
Z = ["Z0", "Z1"]

[dual.function]
Z = "A*B"
