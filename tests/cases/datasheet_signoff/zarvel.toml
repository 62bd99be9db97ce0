include = "tests/cases/datasheet_signoff/zarvel.limits.toml"

[[spec]]
name = "output_cm_mismatch"
figure = "operating_mismatch.cm_error_mv"
max = 40
unit = "mV"
about = "output common mode from VREF, every mismatch sample"
samples = 3
corners = ["tt"]
reason = "typical corner only"
