column slice kick on the bias line at a decision

* One conversion of a 250 mV input on the nominal ramp, with VBN bare, as in every deck of the
* slice. The kick is read about the first fall of COMP, and X and Y are read just after it to
* show whether the comparator holds its decision.
.param ramp_top = 0.512
.param nominal_slope = {ramp_top / 10.24u}
.param input_level = 0.25
.param reset_level = 0.9
.param iref = 1.25u
.param window = 300n                        ; read the kick this far either side of the fall
.param time_step = 1n

* SUPPLIES, BIAS AND PHASE
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd vbn {iref}
Vaz az 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
Vhold hold 0 pwl(0 {vdd} 1.76u {vdd} 1.761u 0)
Vsample sample 0 pwl(0 {vdd} 1.4u {vdd} 1.401u 0)
Vrampphase ramp 0 pwl(0 0 1.96u 0 1.961u {vdd})

* PIXEL LEVEL, RAMP AND STATIC COUNT BUS
Vin vin 0 pwl(0 {reset_level} 0.3u {reset_level} 0.4u {reset_level - input_level}
+ 1.5u {reset_level - input_level} 1.6u {reset_level})
Vramp vramp 0 pwl(0 0 1.96u 0 {1.96u + ramp_top / nominal_slope} {ramp_top})
Vcount count 0 0

Xbias vbn vdd vss column_bias
Xslice vdd vss vin vramp vbn az hold sample ramp count count count count count count count count count count
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 comp column_slice

.csparam supply = {vdd}
.csparam window = {window}
.csparam time_step = {time_step}
.csparam stop = {1.96u + input_level / nominal_slope + 1u}

.control
let half = supply / 2
let fall = -1
let before = 0
let after = 0
let vbn_start = 0
let vbn_high = 0
let vbn_low = 0
let y_after = 0
let comp_after = 0
let settled = 0
tran $&time_step $&stop
meas tran fall when v(comp)=$&half fall=1 > /dev/null
if fall le 0
  echo Error: COMP does not fall
  quit 1
end
let before = fall - window
let after = fall + window
meas tran vbn_start find v(vbn) at=$&before > /dev/null
meas tran vbn_high max v(vbn) from=$&before to=$&after > /dev/null
meas tran vbn_low min v(vbn) from=$&before to=$&after > /dev/null
meas tran y_after min v(xslice.y) from=$&fall to=$&after > /dev/null
let settled = fall + 20n
meas tran comp_after max v(comp) from=$&settled to=$&after > /dev/null
let kick_up_mv = 1000 * (vbn_high - vbn_start)
let kick_down_mv = 1000 * (vbn_start - vbn_low)
let y_least_after_v = y_after
let comp_largest_after_v = comp_after
print kick_up_mv
print kick_down_mv
print y_least_after_v
print comp_largest_after_v
.endc

.end
