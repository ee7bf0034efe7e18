** What xschem 3.4.7 writes, exiting 0, when one device's symbol is not found.
.subckt isk_inv_1 Y A VDD VSS
*.PININFO Y:O A:I VDD:B VSS:B
XMP Y A VDD VDD sg13_lv_pmos w=1.08u l=0.13u ng=1 m=1
*  MN -  sg13_lv_nosuch  IS MISSING !!!!
.ends
