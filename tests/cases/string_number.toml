[[cell]]
name = "switch_ref"
family = "switch"
w = "0.84"
