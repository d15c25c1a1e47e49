[[cell]]
name = "switch_ref"
family = "switch"

[[cell]]
name = "switch_ref"
family = "diff_pair"
