rs_ohm = 430000.0
target_v = 1.200
source = "test case, written before the intercept was renamed"
vb1_v = 0.68
