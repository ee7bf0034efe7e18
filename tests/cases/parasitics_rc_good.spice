* Hand netlist: an 'rc' extraction of an inverter with one wire resistor (tests/test_parasitics.py)
.subckt isk_inv_1 Y A VDD VSS
X0 Y_1 A VSS VSS sg13_lv_nmos w=0.77u l=0.13u
X1 Y_1 A VDD VDD sg13_lv_pmos w=1.09u l=0.13u
Rw0 Y Y_1 8.8
Cw0 A VSS 1.7e-16
.ends isk_inv_1
