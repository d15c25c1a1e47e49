[[cell]]
name = "ring_without_l"
family = "guard_ring"
kind = "ptap"
pitch_um = 8.0
guards = { family = "switch", kind = "nmos", w = 0.84, pitch_um = 5.0 }
