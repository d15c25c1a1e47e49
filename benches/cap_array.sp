unit-capacitor array ratio with the shared node ramped

* DRAWN UNIT COUNTS OF THE REFERENCE ARRAY
.param units_a = 4
.param units_b = 4

* SHARED NODE RAMPED, PLATES HELD AT GROUND
* A linear ramp makes each plate current C dV/dt, so the current ratio is the capacitor
* ratio with every coupling of the extracted routing in it.
.param slope = {0.6 * vdd / 1e-6}
Vss vss 0 0
Vshared t 0 pwl(0 {0.2 * vdd} 1u {0.8 * vdd})
Vsense_a a 0 0
Vsense_b b 0 0

Xarray t a b vss cap_array_ref

.tran 1n 1u

* RATIO
.meas tran current_a find i(vsense_a) at=0.5u
.meas tran current_b find i(vsense_b) at=0.5u
.meas tran cap_a_ff param = '1e15 * current_a / slope'
.meas tran cap_b_ff param = '1e15 * current_b / slope'
.meas tran ratio param = 'current_a / current_b'
.meas tran ratio_error_pct param = '100 * abs(ratio * units_b / units_a - 1)'

.end
