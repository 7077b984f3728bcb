name = "bad_function"
class = "logic"
drive = 1
description = "x"

[pins]
A = "input"
Y = "output"

[logic]
Y = "!A $ A"
