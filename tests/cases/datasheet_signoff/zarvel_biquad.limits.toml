kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 85

[[spec]]
name = "q_biquad2"
figure = "biquad.q"
min = 1.241
max = 1.372
about = "quality factor of biquad 2"
