[[cell]]
name = "switch_ref"
family = "switch"
kind = "nmos"
w = 0.84
l = 0.15

[[cell]]
name = "pair_without_sizes"
family = "diff_pair"
kind = "nmos"
fingers = 2
pattern = "interdigitated"
