v0_v = 0.68
target_v = 1.200
source = "test case, rs_ohm left out"
