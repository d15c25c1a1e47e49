current mirror ratio error at 1 uA in

* SUPPLIES AND INPUT
* drawn_ratio is the output units over the input units of current_mirror_ref. The tests
* hold it to the reference point of both sweeps, so that no second copy can disagree.
.param iin = 1u
.param drawn_ratio = 2
Vdd vdd 0 {vdd}
Vss vss 0 0
Iin vdd in {iin}

* OUTPUT DRAIN AT THE INPUT'S VOLTAGE, CURRENT SENSED
Ehold hold 0 in 0 1
Vsense hold out 0

Xmirror in out vss current_mirror_ref

* Tolerances are tightened because 1 nA of solver error would read as 0.05 % at 2 uA out.
.options reltol = 1e-6 abstol = 1e-15 vntol = 1e-9
.dc Iin 0.5u 1.5u 0.5u

* RATIO
.meas dc vin find v(in) at = 1u
.meas dc iout find i(vsense) at = 1u
.meas dc vin_mv param = '1000 * vin'
.meas dc iout_ua param = '1e6 * iout'
.meas dc error_signed_pct param = '100 * (iout / (drawn_ratio * iin) - 1)'
.meas dc ratio_error_pct param = '100 * abs(iout / (drawn_ratio * iin) - 1)'

.end
