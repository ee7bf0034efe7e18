* Test input written for tests/test_match.py: a hand netlist of isk_clkbuf_4 with its record's ports in order, the
* stand-in that the search test's fake extraction returns for every candidate.
.subckt isk_clkbuf_4 X A VDD VSS
XN1 n1 A VSS VSS sg13_lv_nmos w=0.90u l=0.13u ng=2
XP1 n1 A VDD VDD sg13_lv_pmos w=1.52u l=0.13u ng=2
XN2 X n1 VSS VSS sg13_lv_nmos w=2.76u l=0.13u ng=4
XP2 X n1 VDD VDD sg13_lv_pmos w=4.68u l=0.13u ng=4
.ends
