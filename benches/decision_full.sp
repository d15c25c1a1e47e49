column slice decision levels, offset, gain and delay spread at both reset ends, full form (alterparam and reset, every transient to its end)

* PASS LIMITS
.param offset_pass_mv = 2
.param spread_pass_ns = 10

* RAMP, INPUTS AND RESET LEVELS
.param ramp_top = 0.512
.param ramp_time = 10.24u
.param nominal_slope = {ramp_top / ramp_time}
.param slow_slope = 1k                      ; V/s, 1 mV/us through the input of a static run
.param input_least = 0.05
.param input_largest = 0.45
.param input_step = 0.05
.param reset_low = 0.9
.param reset_high = 1.1
.param iref = 1.25u

* TIMING
.param tedge = 1n
.param taz = 0.2u                           ; AZ falls and samples the reset level
.param tsignal = 0.3u                       ; VIN starts towards the signal level
.param tsettle = 0.1u
.param tsample = 1.4u                       ; SAMPLE falls and holds the signal level
.param trelease = 1.5u                      ; VIN leaves for the next row's reset level

* The ramp ends the longest time that the ports allow after AZ falls, so that the drift of
* the held nodes G and VS is inside every figure. HOLD falls late, because the X clamp's
* leak into G runs while HOLD is high.
.param longest_hold = 12u
.param tramp = {taz + longest_hold - ramp_time}   ; ramp leaves 0 V and RAMP rises
.param thold = {tramp - 200n}                     ; HOLD falls
.param time_step = 20n                      ; largest step, 0.02 mV on the slow slope

* RESET LEVELS OF THE DELAY RUNS
* As in the CI form, the delay runs are made at the low end only and the high end takes their
* delays. Set delay_levels to 2 for delay runs at both ends.
.param delay_levels = 1

* STATIC RUNS
* The ramp slows approach below the input and stays slow up to approach above it. A run
* that decides within lead_in of the slow start, or not at all, is repeated with approach
* doubled, up to attempts runs, because a decision on the nominal slope would read its
* delay as offset.
.param approach = 3m
.param lead_in = 1m
.param attempts = 4

* DELAY RUNS
* The output inverter's edge is too fast for the step control, which then places the
* crossing anywhere within a time step. A pulse train therefore puts a breakpoint every
* fine_step from fine_before ahead of the expected crossing to fine_after past it. A
* crossing outside that window is run again with the window about it.
.param delay_window = 0.5u                  ; run on past the line's time by this much
.param fine_step = 4n
.param fine_before = 100n
.param fine_after = 200n

* SET BY THE CONTROL BLOCK
.param reset_level = 0.9
.param input_level = 0.05
.param slow_level = 1
.param fine_start = 1

* SUPPLIES, BIAS AND PHASE
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd vbn {iref}
Vaz az 0 pwl(0 {vdd} {taz} {vdd} {taz + tedge} 0)
Vhold hold 0 pwl(0 {vdd} {thold} {vdd} {thold + tedge} 0)
Vsample sample 0 pwl(0 {vdd} {tsample} {vdd} {tsample + tedge} 0)
Vrampphase ramp 0 pwl(0 0 {tramp} 0 {tramp + tedge} {vdd})

* PIXEL LEVEL, RAMP AND STATIC COUNT BUS
Vin vin 0 pwl(0 {reset_level} {tsignal} {reset_level} {tsignal + tsettle} {reset_level - input_level}
+ {trelease} {reset_level - input_level} {trelease + tsettle} {reset_level})
Vramp vramp 0 pwl(0 0 {tramp} 0 {tramp + slow_level / nominal_slope} {slow_level}
+ {tramp + slow_level / nominal_slope + 1} {slow_level + slow_slope})
Vcount count 0 0
Vfine fine 0 pulse(0 1 {fine_start} {fine_step} {fine_step} {fine_step} {4 * fine_step}
+ {floor((fine_before + fine_after) / (4 * fine_step))})
Rfine fine 0 1meg

Xbias vbn vdd vss column_bias
Xslice vdd vss vin vramp vbn az hold sample ramp count count count count count count count count count count
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 comp column_slice

* CONTROL CONSTANTS
.csparam supply = {vdd}
.csparam offset_pass_mv = {offset_pass_mv}
.csparam spread_pass_ns = {spread_pass_ns}
.csparam nominal_slope = {nominal_slope}
.csparam slow_slope = {slow_slope}
.csparam ramp_top = {ramp_top}
.csparam input_least = {input_least}
.csparam input_largest = {input_largest}
.csparam input_step = {input_step}
.csparam reset_low = {reset_low}
.csparam reset_high = {reset_high}
.csparam tramp = {tramp}
.csparam time_step = {time_step}
.csparam delay_levels = {delay_levels}
.csparam approach = {approach}
.csparam lead_in = {lead_in}
.csparam attempts = {attempts}
.csparam delay_window = {delay_window}
.csparam fine_before = {fine_before}
.csparam fine_after = {fine_after}

.control
* Every vector is made here in the constant plot, so that the loops update it there and
* destroy can free each run's plot. Measures write to /dev/null, so that the log holds
* only the figures.
let half = supply / 2
let side = 0
let reset = 0
let input = 0
let width = 0
let tries = 0
let slow = 0
let stop = 0
let reached = 0
let comp_start = 0
let late_low = 0
let crossing = 0
let level = 0
let found = 0
let level_least = 0
let level_largest = 0
let slope = 0
let intercept = 0
let line_time = 0
let delay = 0
let delay_least = 0
let delay_largest = 0
let delay_last = 0
let expected = 0
let fine_begin = 0
let placed = 0
let runs = 0
let far = 1
let offset_side = 0
let gain_side = 0
let spread_side = 0
let pass_side = 0
let reset_low_offset_mv = 0
let reset_low_gain_error_pct = 0
let reset_low_spread_ns = 0
let reset_low_pass = 0
let reset_low_delay_least_ns = 0
let reset_low_delay_largest_ns = 0
let reset_high_offset_mv = 0
let reset_high_gain_error_pct = 0
let reset_high_spread_ns = 0
let reset_high_pass = 0
let reset_high_delay_least_ns = 0
let reset_high_delay_largest_ns = 0
let offset_mv = 0
let gain_error_pct = 0
let spread_ns = 0
let pass = 0

while side lt 2
  if side eq 0
    let reset = reset_low
  else
    let reset = reset_high
  end
  alterparam reset_level = $&reset

  * STATIC LEVELS AT THE LEAST AND LARGEST INPUT
  let input = input_least
  while input le input_largest
    let width = approach
    let tries = 0
    let found = 0
    while found eq 0
      if tries ge attempts
        echo Error: no static decision in $&attempts runs at input $&input V and reset $&reset V
        quit 1
      end
      let slow = input - width
      let stop = tramp + slow / nominal_slope + 2 * width / slow_slope
      alterparam input_level = $&input
      alterparam slow_level = $&slow
      alterparam fine_start = $&far
      reset
      tran $&time_step $&stop 0 $&time_step
      let reached = time[length(time) - 1]
      if reached lt stop * (1 - 1e-5)
        echo Error: transient stopped at $&reached s of $&stop s
        quit 1
      end
      meas tran comp_start find v(comp) at=$&tramp > /dev/null
      if comp_start lt half
        echo Error: COMP is low when the ramp starts at input $&input V and reset $&reset V
        quit 1
      end
      let crossing = -1
      let level = -1
      let late_low = vecmax((v(comp) lt half) * (time gt tramp))
      if late_low gt 0
        meas tran crossing when v(comp)=$&half fall=1 from=$&tramp > /dev/null
        meas tran level find v(vramp) at=$&crossing > /dev/null
      end
      if level ge slow + lead_in
        let found = 1
      else
        let width = 2 * width
        let tries = tries + 1
      end
      destroy all
    end
    if input eq input_least
      let level_least = level
      let input = input_largest
    else
      let level_largest = level
      let input = 2 * input_largest
    end
  end

  * LINE THROUGH THE STATIC LEVELS
  let slope = (level_largest - level_least) / (input_largest - input_least)
  let intercept = level_least - slope * input_least
  let offset_side = 1000 * intercept
  let gain_side = 100 * abs(slope - 1)

  * DELAYS AT THE NOMINAL SLOPE
  if side lt delay_levels
    let delay_least = 1
    let delay_largest = -1
    let delay_last = 0
    let input = input_least
    while input le input_largest + input_step / 2
      let line_time = tramp + (intercept + slope * input) / nominal_slope
      let stop = line_time + delay_window
      let slow = 2 * ramp_top
      let expected = line_time + delay_last
      let runs = 0
      let placed = 0
      while placed eq 0
        if runs ge 2
          echo Error: the decision falls outside the fine window twice at input $&input V and reset $&reset V
          quit 1
        end
        let fine_begin = expected - fine_before
        alterparam input_level = $&input
        alterparam slow_level = $&slow
        alterparam fine_start = $&fine_begin
        reset
        tran $&time_step $&stop 0 $&time_step
        let reached = time[length(time) - 1]
        if reached lt stop * (1 - 1e-5)
          echo Error: transient stopped at $&reached s of $&stop s
          quit 1
        end
        meas tran comp_start find v(comp) at=$&tramp > /dev/null
        if comp_start lt half
          echo Error: COMP is low when the ramp starts at input $&input V and reset $&reset V
          quit 1
        end
        let late_low = vecmax((v(comp) lt half) * (time gt tramp))
        if late_low eq 0
          echo Error: COMP does not fall within $&delay_window s of the line at input $&input V and reset $&reset V
          quit 1
        end
        let crossing = -1
        meas tran crossing when v(comp)=$&half fall=1 from=$&tramp > /dev/null
        if crossing le tramp
          echo Error: no decision found at input $&input V and reset $&reset V
          quit 1
        end
        if (crossing ge fine_begin) and (crossing le fine_begin + fine_before + fine_after)
          let placed = 1
        else
          let expected = crossing
          let runs = runs + 1
        end
        destroy all
      end
      let delay = crossing - line_time
      let delay_last = delay
      if delay lt delay_least
        let delay_least = delay
      end
      if delay gt delay_largest
        let delay_largest = delay
      end
      let input = input + input_step
    end
  end
  let spread_side = 1e9 * (delay_largest - delay_least)
  let pass_side = (abs(offset_side) le offset_pass_mv) * (spread_side le spread_pass_ns)

  if side eq 0
    let reset_low_offset_mv = offset_side
    let reset_low_gain_error_pct = gain_side
    let reset_low_spread_ns = spread_side
    let reset_low_pass = pass_side
    let reset_low_delay_least_ns = 1e9 * delay_least
    let reset_low_delay_largest_ns = 1e9 * delay_largest
  else
    let reset_high_offset_mv = offset_side
    let reset_high_gain_error_pct = gain_side
    let reset_high_spread_ns = spread_side
    let reset_high_pass = pass_side
    let reset_high_delay_least_ns = 1e9 * delay_least
    let reset_high_delay_largest_ns = 1e9 * delay_largest
  end
  let side = side + 1
end

* WORSE OF THE TWO RESET LEVELS
let offset_mv = reset_low_offset_mv
if abs(reset_high_offset_mv) gt abs(reset_low_offset_mv)
  let offset_mv = reset_high_offset_mv
end
let gain_error_pct = reset_low_gain_error_pct
if reset_high_gain_error_pct gt reset_low_gain_error_pct
  let gain_error_pct = reset_high_gain_error_pct
end
let spread_ns = reset_low_spread_ns
if reset_high_spread_ns gt reset_low_spread_ns
  let spread_ns = reset_high_spread_ns
end
let pass = reset_low_pass * reset_high_pass

* FIGURES
print offset_mv
print spread_ns
print pass
print gain_error_pct
print reset_low_offset_mv
print reset_low_spread_ns
print reset_low_pass
print reset_low_gain_error_pct
print reset_low_delay_least_ns
print reset_low_delay_largest_ns
print reset_high_offset_mv
print reset_high_spread_ns
print reset_high_pass
print reset_high_gain_error_pct
print reset_high_delay_least_ns
print reset_high_delay_largest_ns
.endc

.end
