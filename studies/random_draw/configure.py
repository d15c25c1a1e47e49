import sys

KITS = {"sky130": ("sky130", 1.5), "sg13g2": ("ihp-sg13g2", 1.1)}

kit_name, out = sys.argv[1], sys.argv[2]
kit, vdd = KITS[kit_name]
cells = [line.split() for line in open(f"{out}/cells.txt")]
lines = ['kind = "analog"', f'kit = "{kit}"', ""]
for name in ("tt", "ss", "ff"):
    lines += ["[[corner]]", f'name = "{name}"', f'process = "{name}"', f"vdd = {vdd}", "temp = 27", ""]
lines += ["[library]", "cells = [" + ", ".join(f'"{name}"' for name, _ in cells) + "]",
          f'layout = "build/draw_{kit_name}/cells/{{cell}}.gds"', f'schematic = "build/draw_{kit_name}/cells/{{cell}}.spice"', ""]
for name, capacitor in cells:
    if capacitor == "1":
        lines += ["[[cell]]", f'name = "{name}"', 'joined = ["VSS"]', ""]
with open(f"{out}/draw_{kit_name}.toml", "w") as handle:
    handle.write("\n".join(lines))
