[[cell]]
name = "switch_alone"
family = "switch"
kind = "nmos"
w = 0.84
l = 0.15
