# stand-in limits of the datasheet tests
kind = "models"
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
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "fc_after_trim"
figure = "trim.fc_trimmed_mhz"
min = 4.85
max = 5.15
unit = "MHz"
about = "-3 dB frequency after the production trim"
at = {temp = 27, vdd = 3.3}

[[spec]]
name = "fc_held"
figure = "trim.fc_held_mhz"
min = 4.60
max = 5.40
unit = "MHz"
about = "-3 dB frequency with the trim code held"
at = {temp = [-40, 85], vdd = 3.3}

[[spec]]
name = "thd"
figure = "thd.thd_db"
max = -42
unit = "dB"
about = "THD at 1 MHz and 0.6 Vppd output"

[[spec]]
name = "supply_current"
figure = "operating.iavdd_ma"
max = 2
unit = "mA"
about = "AVDD current"
corners = ["tt"]
reason = "typical corner only"

[[spec]]
name = "model_fc_agreement"
figure = "model.fc_error_pct"
max = 2
unit = "%"
about = "model against the transistors on fc"

[[spec]]
name = "thd_stretch"
figure = "thd.thd_db"
max = -50
unit = "dB"
stretch = true
