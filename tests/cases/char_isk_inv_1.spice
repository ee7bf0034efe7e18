* Test input for tests/test_characterise.py: a copy of build/extracted/isk_inv_1.spice (the signoff extract).
* isk_inv_1, extracted by Magic
.subckt isk_inv_1 Y A VDD VSS
X0 Y__label3xt1 A__label2xt0 VSS__label0xt1 VSS__label0xt0 sg13_lv_nmos ad=0.2618p pd=2.22u as=0.2618p ps=2.22u w=0.77u l=0.13u pre_layout=0
X1 Y__label3xt0 A__label2xt0 VDD__label1xt1 VDD__label1xt0 sg13_lv_pmos ad=0.3706p pd=2.86u as=0.3706p ps=2.86u w=1.09u l=0.13u pre_layout=0
Rw0 Y Y__label3xt1 8.8148
Rw1 Y Y__label3xt0 6.05153
Rw2 A A__label2xt0 15.0618
Rw3 VDD__label1xt0 VDD__label1xt1 3207.74
Rw4 VDD VDD__label1xt0 11.403
Rw5 VDD VDD__label1xt1 6.27957
Rw6 VSS__label0xt0 VSS__label0xt1 667309
Rw7 VSS VSS__label0xt0 1663.94
Rw8 VSS VSS__label0xt1 9.05924
Cw0 A__label2xt0 VDD__label1xt0 1.3238e-16
Cw1 A__label2xt0 VSS 1.769e-16
Cw2 A__label2xt0 Y__label3xt0 3.805e-17
Cw3 A__label2xt0 Y__label3xt1 3.805e-17
Cw4 VDD__label1xt0 VSS 1.3422e-16
Cw5 VDD__label1xt0 Y__label3xt0 7.6495e-17
Cw6 VDD__label1xt0 Y__label3xt1 7.6495e-17
Cw7 VSS Y__label3xt0 9.6965e-17
Cw8 VSS Y__label3xt1 9.6965e-17
.ends isk_inv_1
