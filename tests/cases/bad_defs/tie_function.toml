name = "tie_function"
class = "tie"
drive = 1
description = "x"

[pins]
HI = "output"

[logic]
HI = "A"

[dc]
load_ua = 10
max_drop_mv = 20
