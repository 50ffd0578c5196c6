v0_v = 0.68
rs_ohm = "430k"
target_v = 1.200
source = "test case, rs_ohm as text"
