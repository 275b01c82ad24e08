cell = "test_inv_1"

[pin.Y]
slew_ns = [0.01, 0.05, 0.2, 1.5]
load_pf = [0.0005, 0.005, 0.05]
