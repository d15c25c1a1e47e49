[[cell]]
name = "../switch_ref"
family = "switch"
