[[cell]]
name = "ring_alone"
family = "guard_ring"
kind = "ptap"
pitch_um = 10.0
