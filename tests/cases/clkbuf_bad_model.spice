* isk_clkbuf_4 whose devices name a model the kit does not have: tests of inskew.clkbuf_search.
* Every FO4 run of it fails in ngspice (unknown subcircuit), as a run that cannot finish.
.subckt isk_clkbuf_4 X A VDD VSS
XN1 n1 A VSS VSS nosuch_nmos w=0.84u l=0.13u ng=2
XP1 n1 A VDD VDD nosuch_pmos w=1.58u l=0.13u ng=2
XN2 X n1 VSS VSS nosuch_nmos w=2.60u l=0.13u ng=4
XP2 X n1 VDD VDD nosuch_pmos w=4.84u l=0.13u ng=4
.ends
