* Garbled for an LVS reference: a device outside the .subckt.
.subckt isk_inv_1 Y A VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
.ends
XMN2 Y A VSS VSS sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
