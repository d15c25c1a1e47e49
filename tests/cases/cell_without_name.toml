[[cell]]
family = "switch"
