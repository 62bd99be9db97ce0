include = "tests/cases/datasheet_signoff/zarvel_biquad.limits.toml"
