column slice settled supply current over every phase

* STATES
* Each state is held for hold and read as the mean supply current over its last read. It
* counts as settled when that mean lies within settle_tolerance_ua of the mean over the
* same window lag earlier. Every unsettled state is named, and then no figure is printed.
.param hold = 2u
.param t_power = 0.5u
.param read = 0.2u
.param lag = 1u
.param settle_tolerance_ua = 0.02
.param time_step = 20n

* RAMP, INPUTS AND RESET LEVELS
* The ramp is held 5 mV below and 5 mV above the input. A decision level within the 2 mV pass
* limit of the offset lies between the two holds, and so does the drift of the held node at
* 85 C, which left a 2 mV hold unsettled on the fault of the doubled bias mirror.
.param ramp_top = 0.512
.param nominal_slope = {ramp_top / 10.24u}
.param near = 5m
.param input_least = 0.05
.param input_largest = 0.45
.param reset_low = 0.9
.param reset_high = 1.1
.param iref = 1.25u

* EDGES
.param tedge = 1n
.param tsettle = 0.1u
.param tfall = 0.1u

* SET BY THE CONTROL BLOCK
.param reset_level = 0.9
.param input_level = 0.05

* SEQUENCE
.param t_sample = {hold}                                    ; AZ falls
.param t_signal = {2 * hold}                                ; VIN leaves the reset level
.param t_ramp = {3 * hold}
.param t_below = {t_ramp + (input_level - near) / nominal_slope}
.param t_above = {t_below + hold + 2 * near / nominal_slope}
.param t_decided = {t_above + hold + (ramp_top - input_level - near) / nominal_slope}
.param t_returned = {t_decided + hold + tfall}              ; ramp back at 0 V
.param t_reset = {t_returned + hold}                        ; VIN back to the reset level
.param t_autozero = {t_reset + 2 * tsettle}                 ; AZ rises for the next row
.param t_end = {t_autozero + hold}

* SUPPLIES, BIAS AND PHASE
* The supply rises in 0.5 us before the first reading. From a DC operating point at ss_85c
* the ten count latches, which hold while AZ is high, sat at their metastable point and drew
* 46 uA, a state that no powered-up slice keeps.
Vdd vdd 0 pwl(0 0 {t_power} {vdd})
Vss vss 0 0
Iref vdd vbn {iref}
Vaz az 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample + tedge} 0 {t_autozero} 0 {t_autozero + tedge} {vdd})
Vhold hold 0 pwl(0 {vdd} {t_ramp} {vdd} {t_ramp + tedge} 0 {t_autozero} 0 {t_autozero + tedge} {vdd})
Vrampphase ramp 0 pwl(0 0 {t_ramp + 0.2u} 0 {t_ramp + 0.2u + tedge} {vdd} {t_returned - tfall} {vdd}
+ {t_returned - tfall + tedge} 0)

* PIXEL LEVEL, RAMP AND STATIC COUNT BUS
Vin vin 0 pwl(0 {reset_level} {t_signal} {reset_level} {t_signal + tsettle} {reset_level - input_level}
+ {t_reset} {reset_level - input_level} {t_reset + tsettle} {reset_level})
Vramp vramp 0 pwl(0 0 {t_ramp} 0 {t_below} {input_level - near} {t_below + hold} {input_level - near}
+ {t_above} {input_level + near} {t_above + hold} {input_level + near} {t_decided} {ramp_top}
+ {t_decided + hold} {ramp_top} {t_returned} 0)
Vcount count 0 0

Xbias vbn vdd vss column_bias
Xslice vdd vss vin vramp vbn az hold ramp count count count count count count count count count count
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 comp column_slice

* CONTROL CONSTANTS
.csparam read = {read}
.csparam lag = {lag}
.csparam settle_tolerance_ua = {settle_tolerance_ua}
.csparam time_step = {time_step}
.csparam input_least = {input_least}
.csparam input_largest = {input_largest}
.csparam reset_low = {reset_low}
.csparam reset_high = {reset_high}
.csparam end_clamp = {t_sample}
.csparam end_sample = {t_signal}
.csparam end_signal = {t_ramp}
.csparam end_below = {t_below + hold}
.csparam end_above = {t_above + hold}
.csparam end_decided = {t_decided + hold}
.csparam end_returned = {t_reset}
.csparam end_autozero = {t_end}

.control
* Every vector is made here in the constant plot, so that the loops update it there and
* destroy can free each run's plot. Measures write to /dev/null, so that the log holds
* only the figures.
let side = 0
let reset = 0
let input = 0
let stop = 0
let reached = 0
let finish = 0
let start = 0
let current_end = 0
let current_before = 0
let draw = 0
let state_largest = 0
let change = 0
let i_clamp_ua = -1e12
let i_sample_ua = -1e12
let i_signal_ua = -1e12
let i_below_ua = -1e12
let i_above_ua = -1e12
let i_decided_ua = -1e12
let i_returned_ua = -1e12
let i_autozero_ua = -1e12
let i_column_ua = -1e12
let settle_ua = 0
let unsettled = 0

while side lt 2
  if side eq 0
    let reset = reset_low
  else
    let reset = reset_high
  end
  let input = input_least
  while input le input_largest
    alterparam reset_level = $&reset
    alterparam input_level = $&input
    reset
    let stop = end_autozero
    tran $&time_step $&stop
    let reached = time[length(time) - 1]
    if reached lt stop * (1 - 1e-5)
      echo Error: transient stopped at $&reached s of $&stop s
      quit 1
    end

    * EACH STATE AT ITS END
    foreach state clamp sample signal below above decided returned autozero
      let finish = end_{$state}
      let start = finish - read
      let current_end = 1
      meas tran current_end avg i(vdd) from=$&start to=$&finish > /dev/null
      let finish = finish - lag
      let start = start - lag
      let current_before = 1
      meas tran current_before avg i(vdd) from=$&start to=$&finish > /dev/null
      if (current_end eq 1) or (current_before eq 1)
        echo Error: no reading of the $state current at input $&input V and reset $&reset V
        quit 1
      end
      let draw = -1e6 * current_end
      let change = 1e6 * abs(current_end - current_before)
      if change gt settle_tolerance_ua
        echo Error: $state current of $&draw uA moved $&change uA in the last $&lag s at input $&input V and reset $&reset V
        let unsettled = unsettled + 1
      end
      if change gt settle_ua
        let settle_ua = change
      end
      let state_largest = i_{$state}_ua
      if draw gt state_largest
        let i_{$state}_ua = draw
      end
      if draw gt i_column_ua
        let i_column_ua = draw
      end
    end
    destroy all

    if input eq input_least
      let input = input_largest
    else
      let input = 2 * input_largest
    end
  end
  let side = side + 1
end

if unsettled gt 0
  quit 1
end

* FIGURES
print i_column_ua
print i_clamp_ua
print i_sample_ua
print i_signal_ua
print i_below_ua
print i_above_ua
print i_decided_ua
print i_returned_ua
print i_autozero_ua
print settle_ua
.endc

.end
