[[cell]]
name = "switch_ref"
family = "switch"

[[cell]]
name = "switch_long"
family = "switch"
l = 8.0
