transmission-gate sample switch, pedestal on a 100 fF hold capacitor

.param vsample = 0.6
Vss vss 0 0
Vdd vdd 0 {vdd}
Vin a 0 {vsample}
Vgn gn 0 pwl(0 {vdd} 20n {vdd} 21n 0)
Vgp gp 0 pwl(0 0 20n 0 21n {vdd})
Vdn dn 0 pwl(0 0 20n 0 21n {vdd})
Vdp dp 0 pwl(0 {vdd} 20n {vdd} 21n 0)
Xswitch a y gn gp dn dp vdd vss sample_tg
Chold y 0 100f

.tran 10p 60n
.meas tran before find v(y) at = 19n
.meas tran after find v(y) at = 50n
.meas tran pedestal_mv param = '1000 * abs(after - before)'
.end
