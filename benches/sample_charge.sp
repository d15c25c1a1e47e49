column slice charge of the sample switch on the held node

* One row's phases with the ramp at 0 V. VS is read just before SAMPLE falls, once the switch
* and its dummy have settled, and again after VIN has moved back to the reset level. The
* first difference is the switch's charge and feedthrough, the second adds the open switch's
* coupling of the column line. A step of VS reads at the input one to one.
.param reset_low = 0.9
.param reset_high = 1.1
.param iref = 1.25u
.param time_step = 1n

* TIMING, AS IN THE DECISION BENCH
.param tedge = 1n
.param taz = 0.2u
.param tsignal = 0.3u
.param tsettle = 0.1u
.param tsample = 1.4u
.param tfree = 1.5u
.param tbefore = 1.399u                     ; VS read before SAMPLE falls
.param theld = 1.49u                        ; and once the dummy has taken its charge
.param tmoved = 1.9u                        ; and after VIN is back at the reset level
.param stop = 2u

* START VALUES; EACH RUN SETS VIN WITH ALTER
.param reset_level = 0.9
.param input_level = 0.05

* SUPPLIES, BIAS AND PHASE
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd vbn {iref}
Vaz az 0 pwl(0 {vdd} {taz} {vdd} {taz + tedge} 0)
Vhold hold 0 {vdd}
Vsample sample 0 pwl(0 {vdd} {tsample} {vdd} {tsample + tedge} 0)
Vrampphase ramp 0 0

* PIXEL LEVEL, RAMP AND STATIC COUNT BUS
Vin vin 0 pwl(0 {reset_level} {tsignal} {reset_level} {tsignal + tsettle} {reset_level - input_level}
+ {tfree} {reset_level - input_level} {tfree + tsettle} {reset_level})
Vramp vramp 0 0
Vcount count 0 0

Xbias vbn vdd vss column_bias
Xslice vdd vss vin vramp vbn az hold sample ramp count count count count count count count count count
+ count q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 comp column_slice

* CONTROL CONSTANTS
.csparam reset_low = {reset_low}
.csparam reset_high = {reset_high}
.csparam tsignal = {tsignal}
.csparam tsettle = {tsettle}
.csparam tfree = {tfree}
.csparam tbefore = {tbefore}
.csparam theld = {theld}
.csparam tmoved = {tmoved}
.csparam stop = {stop}
.csparam time_step = {time_step}

.control
let inputs = vector(6)
let inputs[0] = 0
let inputs[1] = 0.05
let inputs[2] = 0.25
let inputs[3] = 0.45
let inputs[4] = 0.512
let inputs[5] = 0.71
let vin_shape = 0 * vector(10)
let vin_shape[2] = tsignal
let vin_shape[4] = tsignal + tsettle
let vin_shape[6] = tfree
let vin_shape[8] = tfree + tsettle
let side = 0
let index = 0
let reset = 0
let input = 0
let before = 0
let held = 0
let moved = 0
let charge_mv = 0
let coupled_mv = 0
let least_input = 0.05
let largest_input = 0.45
let charge_least = 0
let charge_largest = 0
let reset_low_charge_mv = 0
let reset_low_charge_slope_pct = 0
let reset_high_charge_mv = 0
let reset_high_charge_slope_pct = 0

while side lt 2
  if side eq 0
    let reset = reset_low
  else
    let reset = reset_high
  end
  let index = 0
  while index lt length(inputs)
    let input = inputs[index]
    * The largest input from the low reset level would take VIN under 0.38 V; it runs from
    * the high level only.
    if (reset - input) ge 0.38
      let vin_shape[1] = reset
      let vin_shape[3] = reset
      let vin_shape[5] = reset - input
      let vin_shape[7] = reset - input
      let vin_shape[9] = reset
      alter @vin[pwl] = vin_shape
      tran $&time_step $&stop 0 $&time_step
      meas tran before find v(xslice.vs) at=$&tbefore > /dev/null
      meas tran held find v(xslice.vs) at=$&theld > /dev/null
      meas tran moved find v(xslice.vs) at=$&tmoved > /dev/null
      let charge_mv = 1000 * (held - before)
      let coupled_mv = 1000 * (moved - before)
      echo sample_charge reset $&reset input $&input vs_before $&before charge_mv $&charge_mv with_vin_moved_mv $&coupled_mv
      if input eq least_input
        let charge_least = charge_mv
      end
      if input eq largest_input
        let charge_largest = charge_mv
      end
      destroy all
    end
    let index = index + 1
  end
  if side eq 0
    let reset_low_charge_mv = charge_least
    let reset_low_charge_slope_pct = 100 * (charge_largest - charge_least) / (1000 * (largest_input - least_input))
  else
    let reset_high_charge_mv = charge_least
    let reset_high_charge_slope_pct = 100 * (charge_largest - charge_least) / (1000 * (largest_input - least_input))
  end
  let side = side + 1
end

* FIGURES
print reset_low_charge_mv
print reset_low_charge_slope_pct
print reset_high_charge_mv
print reset_high_charge_slope_pct
.endc

.end
