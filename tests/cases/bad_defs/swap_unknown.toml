name = "swap_unknown"
class = "logic"
drive = 1
description = "x"

[pins]
A = "input"
Y = "output"

[logic]
Y = "!A"

[damage]
swap = ["A", "Z"]
