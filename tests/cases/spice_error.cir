Deck with an unknown subcircuit: tests of inskew.spice
* ngspice prints an error line and exits non-zero.

* --- stimulus
VIN in 0 PULSE(0 1.2 100p 50p 400p 2n 10n)

* --- device
X1 in out no_such_cell

* --- analysis and measures
.tran 0.5p 5n
.measure tran tpd_lh_out TRIG v(in) VAL=0.6 RISE=1 TARG v(out) VAL=0.6 RISE=1
.end
