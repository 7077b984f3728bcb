name = "bad_direction"
class = "logic"
drive = 1
description = "x"

[pins]
A = "input"
Y = "outptu"
