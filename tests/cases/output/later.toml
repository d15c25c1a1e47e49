[[cell]]
name = "switch_a"
family = "switch"
kind = "pmos"
w = 0.84
l = 0.15

[[cell]]
name = "pair_b"
family = "diff_pair"
kind = "pmos"
w = 1.0
l = 0.3
fingers = 2
pattern = "interdigitated"

[[cell]]
name = "switch_c"
family = "switch"
kind = "tg"
w = 0.84
l = 0.15

[[array]]
name = "switch_a_x2"
of = "switch_a"
count = 2
