kit = "nokit"

[bias]
iref_ua = 1.25
