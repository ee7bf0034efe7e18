RC ramp test: tests of inskew.spice
* Measures the 50 % delays of an RC low-pass (R 10 kohm, C 10 fF, tau 100 ps) driven by an ideal ramp
* that rises in 50 ps and falls in 400 ps, so the two edges' delays differ (tpd_lh_out, tpd_hl_out).

* --- models: none (resistor and capacitor only)

* --- supplies: none

* --- stimulus
VIN in 0 PULSE(0 1.2 100p 50p 400p 2n 10n)

* --- device
R1 in out 10k
C1 out 0 10f

* --- loads: none beyond C1

* --- analysis and measures
.tran 0.5p 5n
.measure tran tpd_lh_out TRIG v(in) VAL=0.6 RISE=1 TARG v(out) VAL=0.6 RISE=1
.measure tran tpd_hl_out TRIG v(in) VAL=0.6 FALL=1 TARG v(out) VAL=0.6 FALL=1
.end
