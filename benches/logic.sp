count-latch bit capture and hold

* TIMING
.param tedge = 0.1n
.param tset = 3n
.param tclose = 20n
.param thold = 10u
Vdd vdd 0 {vdd}
Vss vss 0 0

* ENABLE OPEN, THEN CLOSED FOR ONE HOLD
Ven en 0 pwl(0 {vdd} {tclose} {vdd} {tclose + tedge} 0)

* D OF EACH COPY
* Each copy sees the other level first, its own from 3 ns before the close, and then the
* count bus toggling through the hold.
Vhigh dh 0 pwl(0 0 {tclose - tset} 0 {tclose - tset + tedge} {vdd}
+ 2u {vdd} {2u + tedge} 0 4u 0 {4u + tedge} {vdd} 6u {vdd} {6u + tedge} 0 8u 0 {8u + tedge} {vdd})
Vlow dl 0 pwl(0 {vdd} {tclose - tset} {vdd} {tclose - tset + tedge} 0
+ 2u 0 {2u + tedge} {vdd} 4u {vdd} {4u + tedge} 0 6u 0 {6u + tedge} {vdd} 8u {vdd} {8u + tedge} 0)

Xhigh dh en qh vdd vss logic_ref
Chigh qh 0 5f
Xlow dl en ql vdd vss logic_ref
Clow ql 0 5f

.tran 0.1n {tclose + thold} 0 1n

* CAPTURE
.meas tran high_least min v(qh) from={tclose + 2n} to={tclose + thold}
.meas tran low_most max v(ql) from={tclose + 2n} to={tclose + thold}
.meas tran capture_ok param = '(high_least > 0.9 * vdd) * (low_most < 0.1 * vdd)'

.end
