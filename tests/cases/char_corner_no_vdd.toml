# Test input written for tests/test_characterise.py: limits whose second corner lacks vdd.
[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
temp = 125
