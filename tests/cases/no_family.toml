[[cell]]
name = "switch_ref"
kind = "nmos"
