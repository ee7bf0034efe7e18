* Kit sequential cells: hand case for tests/test_tree_duty.py, the kit cells' ports only, a clock inverter inside
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN2 clkneg CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP2 clkneg CLK VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.subckt sg13g2_sdfbbp_1 Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS
XN2 clkneg CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP2 clkneg CLK VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
