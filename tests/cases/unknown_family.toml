[[cell]]
name = "mirror_ref"
family = "mirror"
