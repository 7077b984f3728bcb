name = "kit_pins_short"
class = "logic"
drive = 1
description = "x"
kit = "sg13g2_inv_1"
kit_pins = { A = "A" }

[pins]
A = "input"
Y = "output"

[logic]
Y = "!A"
