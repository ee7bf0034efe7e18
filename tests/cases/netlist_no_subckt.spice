** What xschem 3.4.7 writes when the kit's symbols are not found and the top is not a .subckt
** (its rc file failed before top_is_subckt was set).
**.subckt isk_inv_1 Y A VDD VSS
*.opin Y
*.ipin A
*.iopin VDD
*.iopin VSS
*  MP -  sg13_lv_pmos  IS MISSING !!!!
*  MN -  sg13_lv_nmos  IS MISSING !!!!
**.ends
.end
