[[cell]]
name = "switch_ref"
family = "switch"
kind = "nmos"
w = 0.84
l = 0.15

[[array]]
name = "switch_ref_x3"
of = "switch_ref"
count = 3
pitch_um = 5.0
