cell = "test_half_adder_1"

[pin.COUT.related_pin.A]
slew_ns = [0.01, 0.05, 0.2, 1.5]
load_pf = [0.0005, 0.005, 0.05]

[pin.COUT.related_pin.B]
slew_ns = [0.01, 0.2, 1.5]
load_pf = [0.0005, 0.005, 0.05]

[pin.SUM.related_pin.A]
slew_ns = [0.01, 1.5]
load_pf = [0.0005, 0.002, 0.01, 0.1]
