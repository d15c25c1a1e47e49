kit = "sky130"

[bias]
iref_ua = 1.25

[caps]
family = "cap_array"
unit_um = 3.52
