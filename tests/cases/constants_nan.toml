v0_v = nan
rs_ohm = 430000.0
target_v = 1.200
source = "test case, v0_v not a number"
