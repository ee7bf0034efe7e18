RC ramp test with a failing measure: tests of inskew.spice
* tpd_lh_out is fine. never_out asks for a crossing of 2.0 V on a 1.2 V node, which never happens, so ngspice
* reports the measure failed. It still exits 0, so the runner must read the failure from the output.

* --- stimulus
VIN in 0 PULSE(0 1.2 100p 50p 400p 2n 10n)

* --- device
R1 in out 10k
C1 out 0 10f

* --- analysis and measures
.tran 0.5p 5n
.measure tran tpd_lh_out TRIG v(in) VAL=0.6 RISE=1 TARG v(out) VAL=0.6 RISE=1
.measure tran never_out TRIG v(in) VAL=0.6 RISE=1 TARG v(out) VAL=2.0 RISE=1
.end
