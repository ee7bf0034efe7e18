# A cell record table for tests/test_cells.py that is not valid TOML: a record header is never closed.

[isk_inv_1
kind = "inv"
drive = 1
