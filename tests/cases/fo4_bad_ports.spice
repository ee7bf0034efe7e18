* A cell netlist for tests of inskew.fo4: the output pin is named Z, which the FO4 bench does not know.
.subckt fo4_bad_ports Z A VDD VSS
XN1 Z A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP1 Z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
