[[cell]]
name = "switch_ref"
family = "switch"
kind = "nmos"
w = 0.84  # 0.84 µm, saved in Latin-1
l = 0.15
