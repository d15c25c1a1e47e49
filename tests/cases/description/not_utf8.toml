pitch_um = 10.0  # 10 µm
height_um = 40.0
