[[cell]]
name = "diff_pair_ref"
family = "diff_pair"
fingers = 2.0
