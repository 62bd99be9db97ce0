# points of the trim bench's test, by the names that it looks for
[[corner]]
name = "slow_27C_3.3V"
process = "ss"
vdd = 3.3
temp = 27
params = {nodeset_corner = 11}

[[corner]]
name = "slow_85C_3.0V"
process = "ss"
vdd = 3.0
temp = 85
params = {nodeset_corner = 12}

[[corner]]
name = "tt_-40C_3.0V"
process = "tt"
vdd = 3.0
temp = -40
params = {nodeset_corner = 10}

[[corner]]
name = "slow_hot_low"
process = "ss"
vdd = 3.0
temp = 85
params = {nodeset_corner = 4}
