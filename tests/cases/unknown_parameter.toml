[[cell]]
name = "switch_ref"
family = "switch"
width = 0.84
