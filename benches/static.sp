column slice settled supply current over every phase

* STATES
* Each state is held for hold and read as the mean supply current over its last read. It
* counts as settled when that mean lies within settle_tolerance_ua of the mean over the
* same window lag earlier, and when Y moves by no more than swing_bound_mv from the start
* of the earlier window to the end of the reading. Every unsettled state is named, and then
* no figure is printed. Where the comparator settled at its trip point, Y moved by up to
* 50 mV over that window, and where it rang or oscillated by 150 mV to the full supply, so
* the bound lies between the two.
.param hold = 2u
.param t_power = 0.5u
.param read = 0.2u
.param lag = 1u
.param settle_tolerance_ua = 0.02
.param swing_bound_mv = 100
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
.param ramp_delay = 0.2u                                   ; RAMP rises after the ramp starts

* SUPPLIES, BIAS AND PHASE
* The supply rises in 0.5 us before the first reading. From a DC operating point at ss_85c
* the ten count latches, which hold while AZ is high, sat at their metastable point and drew
* 46 uA, a state that no powered-up slice keeps. The control block sets every other source
* for each run with alter.
Vdd vdd 0 pwl(0 0 {t_power} {vdd})
Vss vss 0 0
Iref vdd vbn {iref}
Vaz az 0 pwl(0 {vdd} 1 {vdd})
Vhold hold 0 pwl(0 {vdd} 1 {vdd})
Vsample sample 0 pwl(0 {vdd} 1 {vdd})
Vrampphase ramp 0 pwl(0 0 1 0)

* PIXEL LEVEL, RAMP AND STATIC COUNT BUS
Vin vin 0 pwl(0 {reset_low} 1 {reset_low})
Vramp vramp 0 pwl(0 0 1 0)
Vcount count 0 0

Xbias vbn vdd vss column_bias
Xslice vdd vss vin vramp vbn az hold sample ramp count count count count count count count count count count
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 comp column_slice

* CONTROL CONSTANTS
.csparam supply = {vdd}
.csparam hold = {hold}
.csparam read = {read}
.csparam lag = {lag}
.csparam settle_tolerance_ua = {settle_tolerance_ua}
.csparam swing_bound_mv = {swing_bound_mv}
.csparam time_step = {time_step}
.csparam ramp_top = {ramp_top}
.csparam nominal_slope = {nominal_slope}
.csparam near = {near}
.csparam input_least = {input_least}
.csparam input_largest = {input_largest}
.csparam reset_low = {reset_low}
.csparam reset_high = {reset_high}
.csparam tedge = {tedge}
.csparam tsettle = {tsettle}
.csparam tfall = {tfall}
.csparam ramp_delay = {ramp_delay}

.control
* Every vector is made here in the constant plot, so that the loops update it there and
* destroy can free each run's plot. Measures write to /dev/null, so that the log holds
* only the figures.
let side = 0
let kind = 0
let reset = 0
let input = 0
let t_sample = hold
let t_signal = 2 * hold
let t_ramp = 3 * hold
let t_held = 0
let t_away = 0
let t_move = 0
let t_release = 0
let t_below = 0
let t_above = 0
let t_decided = 0
let t_top = 0
let t_returned = 0
let t_reset = 0
let t_autozero = 0
let t_end = 0
let az_points = 0
let hold_points = 0
let sample_points = 0
let ramp_phase_points = 0
let input_points = 0
let ramp_points = 0
let stop = 0
let reached = 0
let finish = 0
let start = 0
let current_end = 0
let current_before = 0
let y_high = 0
let y_low = 0
let swing = 0
let draw = 0
let state_largest = 0
let change = 0
let settle_ua = 0
let unsettled = 0
set states_all = ( clamp sample signal dark_waiting below above decided full_scale returned dark_returned autozero )
foreach state $states_all
  let end_{$state} = 0
  let i_{$state}_ua = -1e12
  let swing_{$state}_mv = -1e12
end
let i_column_ua = -1e12

while side lt 2
  if side eq 0
    let reset = reset_low
  else
    let reset = reset_high
  end

  * KINDS OF RUN
  * The dark input holds HOLD low with the ramp at 0 V before the ramp runs, and the ramp
  * returns from its top at once. The full-scale input is held with the ramp at its top.
  let kind = 0
  while kind lt 4
    if kind eq 0
      let input = 0
      set states = ( clamp sample dark_waiting dark_returned autozero )
      let t_held = t_signal - 4 * tsettle
      let t_away = t_signal + 3 * tsettle
      let t_release = t_signal
      let t_top = t_ramp + ramp_top / nominal_slope
      let t_returned = t_top + tfall
      let t_reset = t_returned + hold
      compose ramp_points values 0 0 (t_ramp) 0 (t_top) (ramp_top) (t_returned) 0
      let end_dark_waiting = t_ramp
    end
    if (kind eq 1) or (kind eq 2)
      if kind eq 1
        let input = input_least
      else
        let input = input_largest
      end
      set states = ( clamp sample signal below above decided returned autozero )
      let t_held = t_signal
      let t_away = t_held + tsettle
      let t_release = t_ramp
      let t_below = t_ramp + (input - near) / nominal_slope
      let t_above = t_below + hold + 2 * near / nominal_slope
      let t_decided = t_above + hold + (ramp_top - input - near) / nominal_slope
      let t_returned = t_decided + hold + tfall
      let t_reset = t_returned + hold
      compose ramp_points values 0 0 (t_ramp) 0 (t_below) (input - near) (t_below + hold) (input - near)
+       (t_above) (input + near) (t_above + hold) (input + near) (t_decided) (ramp_top)
+       (t_decided + hold) (ramp_top) (t_returned) 0
      let end_below = t_below + hold
      let end_above = t_above + hold
      let end_decided = t_decided + hold
    end
    if kind eq 3
      let input = ramp_top
      set states = ( clamp sample signal full_scale returned autozero )
      let t_held = t_signal
      let t_away = t_held + tsettle
      let t_release = t_ramp
      let t_top = t_ramp + ramp_top / nominal_slope
      let t_returned = t_top + hold + tfall
      let t_reset = t_returned + hold
      compose ramp_points values 0 0 (t_ramp) 0 (t_top) (ramp_top) (t_top + hold) (ramp_top) (t_returned) 0
      let end_full_scale = t_top + hold
    end

    * PHASES AND PIXEL LEVEL
    * VIN moves to the signal level 0.1 us after AZ falls, so the sample state tracks it.
    * SAMPLE falls as the signal state starts, 1.8 us after VIN has settled, and VIN then
    * returns to the reset level (the next row's reset), so every state from there to the
    * next auto-zero holds the signal level on VS with the column line moved away. The dark
    * run has no signal state, and its SAMPLE falls between the two readings of the sample
    * state, so HOLD still falls 2 us before the ramp. SAMPLE rises again before AZ does.
    let t_move = t_sample + tsettle
    let t_autozero = t_reset + 2 * tsettle
    let t_end = t_autozero + hold
    let end_clamp = t_sample
    let end_sample = t_signal
    let end_signal = t_ramp
    let end_returned = t_reset
    let end_dark_returned = t_reset
    let end_autozero = t_end
    compose az_points values 0 (supply) (t_sample) (supply) (t_sample + tedge) 0 (t_autozero) 0
+     (t_autozero + tedge) (supply)
    compose hold_points values 0 (supply) (t_release) (supply) (t_release + tedge) 0 (t_autozero) 0
+     (t_autozero + tedge) (supply)
    compose sample_points values 0 (supply) (t_held) (supply) (t_held + tedge) 0 (t_reset) 0
+     (t_reset + tedge) (supply)
    compose ramp_phase_points values 0 0 (t_ramp + ramp_delay) 0 (t_ramp + ramp_delay + tedge) (supply)
+     (t_returned - tfall) (supply) (t_returned - tfall + tedge) 0
    compose input_points values 0 (reset) (t_move) (reset) (t_move + tsettle) (reset - input)
+     (t_away) (reset - input) (t_away + tsettle) (reset)
    alter @vaz[pwl] = az_points
    alter @vhold[pwl] = hold_points
    alter @vsample[pwl] = sample_points
    alter @vrampphase[pwl] = ramp_phase_points
    alter @vin[pwl] = input_points
    alter @vramp[pwl] = ramp_points

    let stop = t_end
    tran $&time_step $&stop
    let reached = time[length(time) - 1]
    if reached lt stop * (1 - 1e-5)
      echo Error: transient stopped at $&reached s of $&stop s
      quit 1
    end

    * EACH STATE AT ITS END
    foreach state $states
      let finish = end_{$state}
      let start = finish - read
      let current_end = 1
      meas tran current_end avg i(vdd) from=$&start to=$&finish > /dev/null
      let finish = finish - lag
      let start = start - lag
      let current_before = 1
      meas tran current_before avg i(vdd) from=$&start to=$&finish > /dev/null
      let finish = end_{$state}
      let y_high = -1e3
      let y_low = 1e3
      meas tran y_high max v(xslice.y) from=$&start to=$&finish > /dev/null
      meas tran y_low min v(xslice.y) from=$&start to=$&finish > /dev/null
      if (current_end eq 1) or (current_before eq 1) or (y_high eq -1e3) or (y_low eq 1e3)
        echo Error: no reading of the $state state at input $&input V and reset $&reset V
        quit 1
      end
      let draw = -1e6 * current_end
      let change = 1e6 * abs(current_end - current_before)
      let swing = 1e3 * (y_high - y_low)
      if change gt settle_tolerance_ua
        echo Error: $state current of $&draw uA moved $&change uA in the last $&lag s at input $&input V and reset $&reset V
        let unsettled = unsettled + 1
      end
      if swing gt swing_bound_mv
        echo Error: $state state swings Y by $&swing mV at input $&input V and reset $&reset V while drawing $&draw uA
        let unsettled = unsettled + 1
      end
      if change gt settle_ua
        let settle_ua = change
      end
      let state_largest = i_{$state}_ua
      if draw gt state_largest
        let i_{$state}_ua = draw
      end
      let state_largest = swing_{$state}_mv
      if swing gt state_largest
        let swing_{$state}_mv = swing
      end
      if draw gt i_column_ua
        let i_column_ua = draw
      end
    end
    destroy all

    let kind = kind + 1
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
print i_dark_waiting_ua
print i_below_ua
print i_above_ua
print i_decided_ua
print i_full_scale_ua
print i_returned_ua
print i_dark_returned_ua
print i_autozero_ua
print settle_ua
print swing_clamp_mv
print swing_sample_mv
print swing_signal_mv
print swing_dark_waiting_mv
print swing_below_mv
print swing_above_mv
print swing_decided_mv
print swing_full_scale_mv
print swing_returned_mv
print swing_dark_returned_mv
print swing_autozero_mv
.endc

.end
