include = "tests/cases/testmode_limits.toml"

[[spec]]
name = "test_pin_match"
max = 2
unit = "%"
