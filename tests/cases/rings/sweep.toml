[[cell]]
name = "ring_p"
family = "guard_ring"
kind = "ptap"
pitch_um = 8.0
guards = { family = "switch", kind = "nmos", w = 0.84, l = 0.15, pitch_um = 5.0 }

[[cell]]
name = "ring_n"
family = "guard_ring"
kind = "nwell"
pitch_um = 10.0
guards = { family = "switch", kind = "pmos", w = 0.84, l = 0.15, pitch_um = 5.5 }

[[cell]]
name = "switch_beside"
family = "switch"
kind = "nmos"
w = 0.84
l = 0.15

[[array]]
name = "ring_p_x2"
of = "ring_p"
count = 2
