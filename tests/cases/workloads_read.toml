cycle_ns = 10
edge_ns = 0.1

[[workload]]
name = "worst"
stress_fraction = 0.81
active = 81
idle = 19

[idle]
test_salatch_1 = "BL=1 BLB=1"

[read.test_salatch_1]
enable = "SAE"
enable_share = 0.48
cycles = ["BL=0 BLB=1", "BL=1 BLB=0"]
