* Test input written for tests/test_characterise.py: a hand netlist of isk_buf_4 with its record's ports in order.
.subckt isk_buf_4 X A VDD VSS
XN1 n1 A VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=2
XP1 n1 A VDD VDD sg13_lv_pmos w=1.58u l=0.13u ng=2
XN2 X n1 VSS VSS sg13_lv_nmos w=2.60u l=0.13u ng=4
XP2 X n1 VDD VDD sg13_lv_pmos w=4.84u l=0.13u ng=4
.ends
