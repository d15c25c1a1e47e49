[[cell]]
name = "switch_ref"
family = "switch"
kind = "nmos"
w = 0.84
l = 0.15

[[cell]]
name = "switch_long"
family = "switch"
kind = "nmos"
w = 0.84
l = 8.0
