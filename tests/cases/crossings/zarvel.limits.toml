kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "thd"
figure = "thd.thd_db"
max = -42
unit = "dB"

[[spec]]
name = "thd_stretch"
figure = "thd.thd_db"
max = -50
unit = "dB"
stretch = true
