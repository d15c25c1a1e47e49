switch pedestal with the dummy driven and held

* SAMPLED LEVEL AND TIMING
.param vsample = 0.5
.param chold = 50f
.param tedge = 1n
.param topen = 20n
Vss vss 0 0
Vin a 0 {vsample}

* PHASES
Vphase gn 0 pwl(0 {vdd} {topen} {vdd} {topen + tedge} 0)
Vinverse dn 0 pwl(0 0 {topen} 0 {topen + tedge} {vdd})

* DUMMY DRIVEN BY THE INVERTED PHASE
Xdriven a yd gn dn vss switch_ref
Cdriven yd 0 {chold}

* DUMMY GATE HELD LOW
Xheld a yh gn vss vss switch_ref
Cheld yh 0 {chold}

.tran 10p 40n

* STEPS
.meas tran before_driven find v(yd) at={topen - 1n}
.meas tran after_driven find v(yd) at={topen + 15n}
.meas tran before_held find v(yh) at={topen - 1n}
.meas tran after_held find v(yh) at={topen + 15n}
.meas tran step_driven_mv param = '1000 * (after_driven - before_driven)'
.meas tran step_held_mv param = '1000 * (after_held - before_held)'
.meas tran pedestal_ratio param = 'abs(step_driven_mv / step_held_mv)'

.end
