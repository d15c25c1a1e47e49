# Start point by hand. The optimiser will write this file later.
kit = "sky130"

[bias]
iref_ua = 1.25  # 1.25 µA reference current into column_bias, from the testbench

[column_bias]
family = "current_mirror"
kind = "nmos"
w = 1.0
l = 0.8
input_units = 1
output_units = 1

[input_pair]
family = "diff_pair"
kind = "pmos"
w = 2.0
l = 0.8
fingers = 2
pattern = "interdigitated"

[sinks]
family = "diff_pair"
kind = "nmos"
w = 1.0
l = 0.8
fingers = 4
pattern = "common_centroid"

[caps]
family = "cap_array"
unit_um = 3.52
counts = [6, 6]

[az_switch]
family = "switch"
kind = "tg"
w = 0.84
l = 0.5

[clamp_switch]
family = "switch"
kind = "pmos"
w = 0.84
l = 0.15

[inverter]
family = "logic"
kind = "inverter"
wn = 0.42
wp = 0.84
l = 0.15

[nor2]
family = "logic"
kind = "nor2"
wn = 0.42
wp = 0.84
l = 0.15

[latch]
family = "logic"
kind = "latch"
wn = 0.42
wp = 0.84
l = 0.15

[output_pullup]
family = "switch"
kind = "pmos"
w = 0.84
l = 0.15

[output_sink]
family = "diff_pair"
kind = "nmos"
w = 0.42
l = 0.8
fingers = 2
pattern = "interdigitated"
