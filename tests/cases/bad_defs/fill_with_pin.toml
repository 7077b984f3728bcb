name = "fill_with_pin"
class = "fill"
drive = 1
description = "x"

[pins]
A = "input"
