v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -60 0 0 {name=MP
l=0.13u
w=1.09u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 60 0 0 {name=MN
l=0.13u
w=0.77u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 0 -60 0 0 {lab=A}
N 0 0 0 60 {lab=A}
N 40 -30 40 0 {lab=Y}
N 40 0 40 30 {lab=Y}
N 40 -90 40 -120 {lab=VDD}
N 40 -60 60 -60 {lab=VDD}
N 60 -60 60 -120 {lab=VDD}
N 40 -120 60 -120 {lab=VDD}
N 40 90 40 120 {lab=VSS}
N 40 60 60 60 {lab=VSS}
N 60 60 60 120 {lab=VSS}
N 40 120 60 120 {lab=VSS}
N -60 0 0 0 {lab=A}
N 40 0 100 0 {lab=Y}
N -60 -120 40 -120 {lab=VDD}
N -60 120 40 120 {lab=VSS}
C {opin.sym} 100 0 0 0 {name=p1 lab=Y}
C {ipin.sym} -60 0 0 0 {name=p2 lab=A}
C {iopin.sym} -60 -120 0 1 {name=p3 lab=VDD}
C {iopin.sym} -60 120 0 1 {name=p4 lab=VSS}
T {isk_inv_1: inverter, Y = not A
w is the total width of all ng fingers; tests/test_netlists.py holds every size
of the exported netlist to cells/sizing.toml} -60 -240 0 0 0.3 0.3 {}
