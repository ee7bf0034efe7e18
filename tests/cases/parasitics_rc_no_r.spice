* Hand netlist: an 'rc' extraction that holds capacitors only, no resistor (tests/test_parasitics.py)
.subckt isk_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.77u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.09u l=0.13u
Cw0 A VSS 1.7e-16
* Rw0 a resistor commented out is no resistor
.ends isk_inv_1
