name = "not_toml"
class = "logic
drive = 1
