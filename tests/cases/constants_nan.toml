vb1_v = nan
rs_ohm = 430000.0
target_v = 1.200
source = "test case, vb1_v not a number"
