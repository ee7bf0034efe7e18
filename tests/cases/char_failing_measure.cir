RC bench in the characterisation's output form, with a measure that cannot trigger: tests of inskew.characterise
* Point p0 measures the 50 % delay of an RC low-pass (R 10 kohm, C 10 fF) after the input's rising edge
* (tpd_in_r). Point p1 measures a crossing of 2.0 V on the 1.2 V output (never_in_r), which never happens.
* ngspice reports that measure failed and still exits 0, so the parser must read the failure from the output.
* Each point prints "char point NAME" then "char MEASURE = value", as the characterisation decks do.

* --- models: none (resistor and capacitor only)

* --- supplies: none

* --- stimulus
VIN in 0 PULSE(0 1.2 100p 50p 50p 2n 10n)

* --- device
R1 in out 10k

* --- loads
C1 out 0 10f

* --- analysis and measures
.control
echo "char point p0"
tran 1p 1n
meas tran tpd_in_r TRIG v(in) VAL=0.6 RISE=1 TARG v(out) VAL=0.6 RISE=1
echo "char tpd_in_r = $&tpd_in_r"
destroy all
echo "char point p1"
tran 1p 1n
meas tran never_in_r TRIG v(in) VAL=0.6 RISE=1 TARG v(out) VAL=2.0 RISE=1
echo "char never_in_r = $&never_in_r"
destroy all
quit
.endc
.end
