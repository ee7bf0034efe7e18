* Cell netlists for tests of inskew.fo4 against the cell record table cells/cells.toml (ports Y A VDD VSS for the
* inverters, X A VDD VSS for the buffers): isk_inv_1's output is named Z, isk_inv_4 has the record's ports in
* another order, isk_buf_4 has one port more, isk_clkbuf_4 one port fewer.
.subckt isk_inv_1 Z A VDD VSS
XN1 Z A VSS VSS sg13_lv_nmos w=0.77u l=0.13u ng=1
XP1 Z A VDD VDD sg13_lv_pmos w=1.09u l=0.13u ng=1
.ends
.subckt isk_inv_4 A Y VSS VDD
XN1 Y A VSS VSS sg13_lv_nmos w=3.08u l=0.13u ng=4
XP1 Y A VDD VDD sg13_lv_pmos w=4.36u l=0.13u ng=4
.ends
.subckt isk_buf_4 X A VDD VSS B
XN1 n1 A VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=2
XP1 n1 A VDD VDD sg13_lv_pmos w=1.58u l=0.13u ng=2
XN2 X n1 VSS VSS sg13_lv_nmos w=2.60u l=0.13u ng=4
XP2 X n1 VDD VDD sg13_lv_pmos w=4.84u l=0.13u ng=4
.ends
.subckt isk_clkbuf_4 X A VDD
XN1 n1 A 0 0 sg13_lv_nmos w=0.84u l=0.13u ng=2
XP1 n1 A VDD VDD sg13_lv_pmos w=1.58u l=0.13u ng=2
XN2 X n1 0 0 sg13_lv_nmos w=2.60u l=0.13u ng=4
XP2 X n1 VDD VDD sg13_lv_pmos w=4.84u l=0.13u ng=4
.ends
