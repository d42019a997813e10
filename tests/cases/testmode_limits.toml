kind = "models"

[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "output_current_corners"
min = 0.6
max = 1.6
unit = "uA"

[[spec]]
name = "test_powerdown_step"
max = 4
unit = "nA"
corners = ["tt", "slow", "fast"]
