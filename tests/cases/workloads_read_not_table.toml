cycle_ns = 10
edge_ns = 0.1

[[workload]]
name = "worst"
stress_fraction = 0.81
active = 81
idle = 19

[read]
test_salatch_1 = "SAE"
