* Hand netlist: garbled, no .subckt line for the cell (tests/test_parasitics.py)
subckt isk_inv_1 Y A VDD VSS
Rw0 Y Y_1 8.8
.ends
