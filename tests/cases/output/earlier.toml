[[cell]]
name = "switch_a"
family = "switch"
kind = "nmos"
w = 0.84
l = 0.15

[[cell]]
name = "pair_b"
family = "diff_pair"
kind = "nmos"
w = 1.0
l = 0.3
fingers = 2
pattern = "interdigitated"
