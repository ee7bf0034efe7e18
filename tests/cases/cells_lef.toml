# A cell record table for tests/test_lef.py: the test's tiny cell and the kit's sg13g2_inv_1, neither of them an
# Inskew cell, with the pins of an inverter.

[tiny]
kind = "inv"
drive = 1
ports = "Y A VDD VSS"
output = "Y"
function = "!A"
footprint = "inv"

[sg13g2_inv_1]
kind = "inv"
drive = 1
ports = "Y A VDD VSS"
output = "Y"
function = "!A"
footprint = "inv"
