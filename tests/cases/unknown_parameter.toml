[[cell]]
name = "switch_ref"
family = "switch"
kind = "nmos"
width = 0.84
l = 0.15
