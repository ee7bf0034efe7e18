# Test input written for tests/test_characterise.py: limits that are not valid TOML (an unclosed table header).
[[corner
name = "typ_1p20V_25C"
