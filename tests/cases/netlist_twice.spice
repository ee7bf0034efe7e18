* Garbled: the same device name twice.
.subckt isk_inv_1 Y A VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
XMP Y A VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
.ends
