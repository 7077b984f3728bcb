name = "another_name"
class = "logic"
drive = 1
description = "x"
