diff pair input offset at 1 uA a side

* SUPPLIES AND BIAS
.param itail = 2u
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vdd / 2}
Itail s 0 {itail}

* INPUTS ABOUT THE MID SUPPLY
Vdiff diff 0 0
Ea ga cm diff 0 0.5
Eb gb cm diff 0 -0.5

* DRAINS HELD EQUAL, CURRENTS SENSED
Vsense_a vdd da 0
Vsense_b vdd db 0

Xpair da db ga gb s vss diff_pair_ref

* Tolerances are tightened because 1 nA of solver error at 1 uA a side would read as 50 uV of offset.
.options reltol = 1e-6 abstol = 1e-15 vntol = 1e-9
.dc Vdiff -100m 100m 20u

* OFFSET
.meas dc offset_v find v(diff) when i(vsense_a) = i(vsense_b)
.meas dc offset_mv param = '1000 * offset_v'
.meas dc vos_abs_uv param = '1e6 * abs(offset_v)'

.end
