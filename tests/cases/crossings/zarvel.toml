include = "crossings/zarvel.limits.toml"

[[spec]]
name = "q_biquad2"
figure = "function.q_biquad2"
min = 1.2805
max = 1.3327

[[spec]]
name = "thd_fsel"
figure = "thd.thd_db"
max = -42
unit = "dB"
at = {fsel = 1}
