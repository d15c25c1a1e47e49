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
Binput input vss v = v(held) - v(vs)
Bhigh high vss v = v(held) > 1 ? 1 : 0
Bdark dark vss v = v(input) < 3m ? 1 : 0

* PHASES
Bazhigh azhigh vss v = v(az) > {vdd / 2} ? 1 : 0
Bholdhigh holdhigh vss v = v(hold) > {vdd / 2} ? 1 : 0
Bsamplehigh samplehigh vss v = v(sample) > {vdd / 2} ? 1 : 0
Bramphigh ramphigh vss v = v(ramp) > {vdd / 2} ? 1 : 0
Bpast past vss v = v(vramp) - v(input)

* DECIDED ONCE THE RUNNING RAMP COMES WITHIN 1 MV OF THE INPUT, UNTIL THE END OF THE RUN
Bflag vss flag i = v(past) > -1m ? v(ramphigh) * 10u * (1 - v(flag)) : 0
Cflag flag vss 1p
Rflag flag vss 1e12

* 1 WHILE SAMPLE IS LOW AND VIN HAS LEFT THE HELD LEVEL
Baway away vss v = v(sample) < {vdd / 2} ? (abs(v(vin) - v(vs)) > 3m ? 1 : 0) : 0

* ONE NODE A STATE, 1 WHILE IT HOLDS
Bclamp s_clamp vss v = v(azhigh) * (1 - v(flag))
Bautozero s_autozero vss v = v(azhigh) * v(flag)
Bsample s_sample vss v = (1 - v(azhigh)) * v(holdhigh) * (1 - (1 - v(samplehigh)) * (1 - v(dark)))
Bsignal s_signal vss v = (1 - v(azhigh)) * v(holdhigh) * (1 - v(samplehigh)) * (1 - v(dark))
Bdark_waiting s_dark_waiting vss v = (1 - v(azhigh)) * (1 - v(holdhigh)) * (1 - v(ramphigh)) * v(dark) * (1 - v(flag))
Bdark_returned s_dark_returned vss v = (1 - v(azhigh)) * (1 - v(holdhigh)) * (1 - v(ramphigh)) * v(dark) * v(flag)
Breturned s_returned vss v = (1 - v(azhigh)) * (1 - v(holdhigh)) * (1 - v(ramphigh)) * (1 - v(dark)) * v(flag)
Brunning running vss v = (1 - v(azhigh)) * (1 - v(holdhigh)) * v(ramphigh) * (1 - v(dark))
Bbelow s_below vss v = v(running) * (v(past) > -8m ? (v(past) < -1m ? 1 : 0) : 0)
Bfull_scale s_full_scale vss v = v(running) * (abs(v(past)) < 1m ? 1 : 0)
Babove s_above vss v = v(running) * (v(past) > 1m ? (v(past) < 8m ? 1 : 0) : 0)
Bdecided s_decided vss v = v(running) * (v(past) > 8m ? 1 : 0)

* SUPPLY CURRENT AND Y
* Each state draws its own current. Y sits at mid supply and toggles by the state's swing at
* the period, and the current swings with it by the ripple. Y toggles between two levels, so
* that any time step reads its swing in full. The extras are added at the high reset level
* and, once VIN has moved, above 250 mV of input. The away current is added while SAMPLE is
* low and VIN lies off the level that VS holds.
Bsupply vdd vss i = {stand_high_extra} * v(high) + (v(input) > 0.25 ? {stand_input_extra} : 0)
+ + {stand_clamp} * v(s_clamp) + {stand_sample} * v(s_sample) + {stand_signal} * v(s_signal)
+ + ({stand_dark_waiting} + {stand_drift} * time) * v(s_dark_waiting) + {stand_below} * v(s_below)
+ + {stand_above} * v(s_above) + {stand_decided} * v(s_decided) + {stand_full_scale} * v(s_full_scale)
+ + {stand_returned} * v(s_returned) + {stand_dark_returned} * v(s_dark_returned)
+ + {stand_autozero} * v(s_autozero) + {stand_ripple} * v(swinging) * sin(2 * pi * time / {stand_period})
+ + {stand_away} * v(away)
Bswinging swinging vss v = {stand_swing_clamp} * v(s_clamp) + {stand_swing_sample} * v(s_sample)
+ + {stand_swing_signal} * v(s_signal) + {stand_swing_dark_waiting} * v(s_dark_waiting)
+ + {stand_swing_below} * v(s_below) + {stand_swing_above} * v(s_above)
+ + {stand_swing_decided} * v(s_decided) + {stand_swing_full_scale} * v(s_full_scale)
+ + {stand_swing_returned} * v(s_returned) + {stand_swing_dark_returned} * v(s_dark_returned)
+ + {stand_swing_autozero} * v(s_autozero) + {stand_swing_high_extra} * v(high) * v(s_dark_returned)
By y vss v = {vdd / 2} + 0.5 * v(swinging) * sgn(sin(2 * pi * time / {stand_period}))

* OUTPUTS
Rcomp comp vss 1meg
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
