name = "unknown_key"
class = "logic"
drive = 1
description = "x"
colour = "red"
