[[cell]]
name = "switch_ref"
family = "switch"
kind = "nmos"
w = 0.84
l = 0.15

[[array]]
name = "mirror_ref_x3"
of = "mirror_ref"
count = 3
