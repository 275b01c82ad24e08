cell = "test_inv_1"

[pin.Y.related_pin.A]
slew_ns = [0.01, 0.05, 0.2, 1.5]
load_pf = [0.0005, 0.005, 0.05]
slews_ns = [0.01, 1.5]
