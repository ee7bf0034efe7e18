* Garbled: empty .subckt.
.subckt isk_inv_1 Y A VDD VSS
.ends
