* BIAS MASTER
.subckt column_bias vbn vdd vss
Rdiode vbn vss 600k
.ends column_bias

.subckt column_slice vdd vss vin vramp vbn az hold sample ramp d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 comp

* SIGNAL LEVEL HELD WHEN SAMPLE FALLS, RESET LEVEL WHEN AZ FALLS
Stake vin vs sample vss sample
Cvs vs vss 1p
Ssample vs held az vss sample
Chold held vss 1p
.model sample sw vt={vdd / 2} vh=0 ron=1 roff=1e15
Baz azhigh vss v = 0.5 * (1 + tanh((v(az) - {vdd / 2}) / 1m))
Binput input vss v = v(held) - v(vs)
Bside side vss v = v(held) > 1 ? 1 : 0

* DECISION LEVEL AND DELAY
* The level dips by the dip between 200 and 300 mV of input. COMP falls through half supply
* when the ramp, delayed by the delay of the held reset level and the input that VS holds,
* passes the level. The bench sets its sources with alter, so the stand-in reads
* its run from its nodes and not from the bench's parameters. The delayed ramp is the ramp
* less the delay times its slope (the current of a capacitor on it), exact on a straight
* stretch that began a delay or more earlier, as at every crossing here. (A transmission line
* would delay it exactly, but ngspice 45 reads freed memory in such a line over transients
* without a reset.) COMP is
* linear in the delayed ramp for 10 mV each side, so that the crossing falls between time
* points of that line.
Blevel level vss v = v(input) * (v(side) > 0.5 ? {stand_gain_high} : {stand_gain_low})
+ + (v(side) > 0.5 ? {stand_offset_high} : {stand_offset_low})
+ - (v(input) > 0.2 ? (v(input) < 0.3 ? {stand_dip} : 0) : 0)
Blag lag vss v = v(side) > 0.5 ? {stand_delay_high} + {stand_growth_high} * (v(input) - 0.05)
+ : {stand_delay_low} + {stand_growth_low} * (v(input) - 0.05)
Bcopy copy vss v = v(vramp)
Cslope copy slope 1n
Vslope slope vss 0
Bfar far vss v = 0.5 * (v(vramp) - v(lag) * i(Vslope) / 1n)
Bcomp comp vss v = (1 - v(azhigh)) * {vdd} * (1 - {stand_falls} * min(max(0.5 + (2 * v(far) - v(level)) / 20m, 0), 1))

* DECIDED ONCE, UNTIL THE END OF THE RUN
Bflag vss flag i = v(vramp) - v(level) > 1m ? (1 - v(azhigh)) * 10u * (1 - v(flag)) : 0
Cflag flag vss 1p
Rflag flag vss 1e12

* SUPPLY CURRENT OF EACH STATE
* The ramp is near the level within 8 mV on either side. The extras are added at the high
* reset level and, once VIN has moved, above 250 mV of input.
Bsupply vdd vss i = {stand_high_extra} * v(side) + (v(input) > 0.25 ? {stand_input_extra} : 0)
+ + (v(azhigh) > 0.5 ? (v(flag) > 0.5 ? {stand_autozero} : {stand_clamp})
+ : v(input) < 3m ? {stand_sample} + {stand_drift} * time
+ : v(vramp) - v(level) < -8m ? (v(flag) > 0.5 ? {stand_returned} : {stand_signal})
+ : v(vramp) - v(level) < 0 ? {stand_below}
+ : v(vramp) - v(level) < 8m ? {stand_above} : {stand_decided})

* OUTPUTS
Rq0 q0 vss 1meg
Rq1 q1 vss 1meg
Rq2 q2 vss 1meg
Rq3 q3 vss 1meg
Rq4 q4 vss 1meg
Rq5 q5 vss 1meg
Rq6 q6 vss 1meg
Rq7 q7 vss 1meg
Rq8 q8 vss 1meg
Rq9 q9 vss 1meg
.ends column_slice
