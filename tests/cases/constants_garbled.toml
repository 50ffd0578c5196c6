v0_v = 0.68
rs_ohm = 430000.0 ohm
target_v = 1.200
source = "test case, not valid TOML"
