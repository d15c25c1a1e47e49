[[cell]]
name = "diff_pair_ref"
family = "diff_pair"
kind = "nmos"
w = 2.3
l = 0.35
pattern = "common_centroid"
fingers = 2.0
