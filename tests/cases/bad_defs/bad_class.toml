name = "bad_class"
class = "latch"
drive = 1
description = "x"
