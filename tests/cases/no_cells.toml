[[array]]
name = "switch_ref_x3"
of = "switch_ref"
count = 3
