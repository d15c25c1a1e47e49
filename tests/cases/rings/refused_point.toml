[[cell]]
name = "ring_too_wide"
family = "guard_ring"
kind = "nwell"
pitch_um = 10.0
guards = { family = "diff_pair", kind = "pmos", w = 2.3, l = 0.35, fingers = 4, pattern = "common_centroid", pitch_um = 7.5 }
