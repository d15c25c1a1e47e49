switch pedestal with the dummy driven and held

* SAMPLED LEVEL AND TIMING
.param vsample = 0.5
.param chold = 50f
.param tedge = 1n
.param topen = 20n
.param tskew = 0.25n
.param tstep = 40n
.param thold = 10.24u
Vss vss 0 0
Vin a 0 {vsample}

* PHASES
Vphase gn 0 pwl(0 {vdd} {topen} {vdd} {topen + tedge} 0)
Vinverse dn 0 pwl(0 0 {topen} 0 {topen + tedge} {vdd})
Vlead dnlead 0 pwl(0 0 {topen - tskew} 0 {topen + tedge - tskew} {vdd})
Vlag dnlag 0 pwl(0 0 {topen + tskew} 0 {topen + tedge + tskew} {vdd})

* DUMMY DRIVEN BY THE INVERTED PHASE
Xdriven a yd gn dn vss switch_ref
Cdriven yd 0 {chold}

* DUMMY GATE HELD LOW
Xheld a yh gn vss vss switch_ref
Cheld yh 0 {chold}

* INVERTED PHASE A QUARTER EDGE EARLY AND LATE
Xlead a ylead gn dnlead vss switch_ref
Clead ylead 0 {chold}
Xlag a ylag gn dnlag vss switch_ref
Clag ylag 0 {chold}

* DRIVEN SIDE FALLS AFTER OPENING, THEN A RAMP'S HOLD
Vfall af 0 pwl(0 {vsample} {tstep} {vsample} {tstep + tedge} 0)
Xhold af yf gn dn vss switch_ref
Chold yf 0 {chold}

* The default gmin of 1 pS on each junction would draw more than the junctions leak.
.option gmin=1e-15

.tran 10p {tstep + thold + 10n} 0 1n

* STEPS
.meas tran before_driven find v(yd) at={topen - 1n}
.meas tran after_driven find v(yd) at={topen + 15n}
.meas tran before_held find v(yh) at={topen - 1n}
.meas tran after_held find v(yh) at={topen + 15n}
.meas tran step_driven_mv param = '1000 * (after_driven - before_driven)'
.meas tran step_held_mv param = '1000 * (after_held - before_held)'
.meas tran pedestal_ratio param = 'abs(step_driven_mv / step_held_mv)'

* EDGE ORDER
.meas tran after_lead find v(ylead) at={topen + 15n}
.meas tran after_lag find v(ylag) at={topen + 15n}
.meas tran ratio_lead param = 'abs((after_lead - before_held) / (after_held - before_held))'
.meas tran ratio_lag param = 'abs((after_lag - before_held) / (after_held - before_held))'

* FEEDTHROUGH AND DROOP
.meas tran before_fall find v(yf) at={tstep - 1n}
.meas tran after_fall find v(yf) at={tstep + 15n}
.meas tran end_hold find v(yf) at={tstep + thold}
.meas tran feedthrough_mv param = '1000 * (after_fall - before_fall)'
.meas tran droop_mv param = '1000 * (end_hold - after_fall)'

.end
