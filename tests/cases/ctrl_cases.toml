[[case]]
name = "transfer"            # codes against the ideal transfer, the weight within 1/4 code
gain = 1.0                   # against the gain stage 2 is sized for, so the true weight is 64 * gain
ramp = [-0.85, 0.85, 171]    # first and last level in V, number of levels

[[case]]
name = "gain_low_25"         # R1: calerr low, no missing code across stage-1 boundaries
gain = 0.75
ramp = [-0.3, -0.19, 260]

[[case]]
name = "gain_low_10"
gain = 0.90
ramp = [-0.3, -0.19, 260]

[[case]]
name = "gain_high_10"
gain = 1.10
ramp = [0.19, 0.3, 260]

[[case]]
name = "gain_high_25"
gain = 1.25
ramp = [0.19, 0.3, 260]

[[case]]
name = "weight_near_40"      # C14: calerr high, W at its clamp, codes monotonic
gain = 0.625
ramp = [-0.3, 0.3, 200]
clamp = 44.0

[[case]]
name = "weight_near_95"
gain = 1.484
ramp = [-0.3, 0.3, 200]
clamp = 88.0

[[case]]
name = "power_down"          # R6: pd asserted and released at each of the 16 cycles
gain = 1.0
level = 0.2137
pd_cycles = 16

[[case]]
name = "over_range"          # over-range inputs clipped, the next code unmoved
gain = 1.0
levels = [0.3137, 1.2, 0.3137, -1.2, 0.3137, 0.95, 0.3137, -0.95, 0.3137]
