[[cell]]
name = "switch_ref"
family = "switch"

[[array]]
name = "mirror_ref_x3"
of = "mirror_ref"
count = 3
