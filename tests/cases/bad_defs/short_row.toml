name = "short_row"
class = "logic"
drive = 1
description = "x"

[pins]
A = "input"
B = "input"
Q = "output"

[logic]
output = "Q"
state = "IQ"
table = ["L L : - : L", "H : - : H"]
