[[cell]]
name = "switch_ref"
family = "switch"
kind = "nmos"
w = 0.84
l = 0.15

[[cells]]
name = "switch_p"
family = "switch"
kind = "pmos"
w = 0.84
l = 0.15
