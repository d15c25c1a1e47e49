[[cell]]
name = "sample_tg"
family = "switch"
kind = "tg"
w = 1.2
l = 0.3
pitch_um = 10.0
