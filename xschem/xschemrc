#### Inskew xschemrc: the IHP SG13G2 kit's xschemrc, then the project's own symbols (this folder).
#### Use from the repository root:  xschem --rcfile xschem/xschemrc xschem/isk_inv_1.sch
#### Batch netlists: python -m inskew.netlists CELL (writes build/netlist/CELL.spice, the LVS reference).
####
#### Environment: PDK_ROOT is the folder that holds ihp-sg13g2 (/opt/pdk on the build machine).
#### xschem needs a ~/.xschem folder: xschem 3.4.7 creates it when HOME is set and writable, and crashes
#### when HOME is unset. inskew/netlists.py (make netlists) runs xschem with a fresh temporary HOME
#### holding a .xschem folder, so an empty or missing HOME does not matter to the export.

set INSKEW_XSCHEM [file dirname [file normalize [info script]]]
set INSKEW_ROOT [file dirname $INSKEW_XSCHEM]

#### The kit's xschemrc takes its paths from env(PDK_ROOT) and env(PDK) and reads env(PWD).
#### Inskew has one kit, so PDK is set to ihp-sg13g2 here whatever the environment says.
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  error "Inskew xschemrc: PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2"
}
if {[info exists ::env(PDK)] && $::env(PDK) ne {ihp-sg13g2}} {
  puts stderr "Inskew xschemrc: PDK=$::env(PDK) in the environment; Inskew uses PDK=ihp-sg13g2"
}
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PWD)]} {
  set ::env(PWD) [pwd]
}
set INSKEW_KIT_RC $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
if {![file isfile $INSKEW_KIT_RC]} {
  error "Inskew xschemrc: the kit's xschemrc is not at $INSKEW_KIT_RC; check PDK_ROOT"
}
source $INSKEW_KIT_RC

#### Our symbols (isk_*.sym) after the kit's libraries (sg13g2_pr/sg13_lv_nmos.sym, ...).
append XSCHEM_LIBRARY_PATH :$INSKEW_XSCHEM

#### Netlists: SPICE, the top schematic written as a .subckt of its own (the LVS reference).
#### lvs_netlist stays 0: with it the kit's MOS symbols switch to their lvs_format (M-prefixed lines);
#### their ordinary format, with spiceprefix on, gives X lines: XMN Y A VSS VSS sg13_lv_nmos w=.. l=.. ng=.. m=..
set netlist_type spice
set top_is_subckt 1
set lvs_netlist 0
set spiceprefix 1
set netlist_dir $INSKEW_ROOT/build/netlist
