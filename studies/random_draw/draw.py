import os
import random
import sys

from ostprim import kits
from ostprim.kits.base import KitError, ParameterError
from ostprim.primitives import FAMILIES

# Half the points are capacitor arrays and a quarter rings around them, where the SG13G2
# MIM unit failed at review; the rest are the transistor families.
SHARES = {"cap_array": 2, "ring_around_caps": 1, "transistors": 1}
ATTEMPTS = 20000


def on_step(generator, low, high, step):
    return round(low + generator.randint(0, round((high - low) / step)) * step, 3)


def unit_counts(generator):
    counts = [generator.randint(1, 16) for _ in range(generator.randint(2, 4))]
    odd = [index for index, count in enumerate(counts) if count % 2]
    for index in odd[1:]:
        counts[index] = counts[index] - 1 if counts[index] > 1 else 2
    return counts


def capacitors(generator, kit, pitch=None):
    return dict(family="cap_array", unit_um=on_step(generator, kit.least_unit, 8.0, 0.01),
                counts=unit_counts(generator), pitch_um=pitch or on_step(generator, 5, 20, 0.01))


def transistors(generator, kit):
    family = generator.choice(["switch", "diff_pair", "current_mirror", "logic"])
    pitch = on_step(generator, 5, 20, 0.01)
    length = on_step(generator, kit.least_l, 0.8, 0.005)
    if family == "switch":
        return dict(family=family, kind=generator.choice(["nmos", "pmos", "tg"]), w=on_step(generator, 0.6, 4, 0.01),
                    l=length, pitch_um=pitch)
    if family == "diff_pair":
        pattern = generator.choice(["interdigitated", "common_centroid"])
        fingers = generator.choice([4, 8] if pattern == "common_centroid" else [2, 4, 6, 8])
        return dict(family=family, kind=generator.choice(["nmos", "pmos"]), w=on_step(generator, 0.3, 5, 0.01),
                    l=length, fingers=fingers, pattern=pattern, pitch_um=pitch)
    if family == "current_mirror":
        return dict(family=family, kind=generator.choice(["nmos", "pmos"]), w=on_step(generator, 0.3, 5, 0.01),
                    l=on_step(generator, kit.least_l, 2, 0.005), input_units=generator.randint(1, 8),
                    output_units=generator.randint(1, 8), pitch_um=pitch)
    return dict(family=family, kind=generator.choice(["inverter", "nor2", "latch"]), wn=on_step(generator, 0.3, 2, 0.01),
                wp=on_step(generator, 0.3, 4, 0.01), l=on_step(generator, kit.least_l, 0.5, 0.005), pitch_um=pitch)


def point(generator, kit, share):
    if share == "cap_array":
        return capacitors(generator, kit)
    if share == "ring_around_caps":
        return dict(family="guard_ring", kind=generator.choice(["ptap", "nwell"]),
                    guards=capacitors(generator, kit, on_step(generator, 5, 15, 0.01)),
                    pitch_um=on_step(generator, 5, 20, 0.01))
    return transistors(generator, kit)


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(str(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    return repr(value)


def main(kit_name, seed, count, out):
    kit = kits.load(kit_name)
    generator = random.Random(seed)
    total = sum(SHARES.values())
    wanted = {share: count * weight // total for share, weight in SHARES.items()}
    wanted["transistors"] += count - sum(wanted.values())

    # DRAW, KEEPING POINTS THE RANGES ALLOW
    cells, refused = [], 0
    for _ in range(ATTEMPTS):
        open_shares = [share for share, left in wanted.items() if left]
        if not open_shares:
            break
        share = generator.choice(open_shares)
        values = point(generator, kit, share)
        module, params_class = FAMILIES[values["family"]]
        try:
            module.build(kit, params_class(**{key: value for key, value in values.items() if key != "family"}), "probe")
        except (ParameterError, KitError):
            refused += 1
            continue
        wanted[share] -= 1
        cells.append((f"draw_{len(cells)}", share != "transistors", values))
    if len(cells) < count:
        sys.exit(f"draw: only {len(cells)} of {count} points built in {ATTEMPTS} attempts")

    # SWEEP AND CELL LIST
    with open(os.path.join(out, "sweep.toml"), "w") as handle:
        for name, _, values in cells:
            handle.write(f'[[cell]]\nname = "{name}"\n')
            handle.write("".join(f"{key} = {toml_value(value)}\n" for key, value in values.items()) + "\n")
    with open(os.path.join(out, "cells.txt"), "w") as handle:
        handle.write("".join(f"{name} {int(capacitor)}\n" for name, capacitor, _ in cells))
    print(f"{len(cells)} points kept, {refused} refused by the ranges")


if __name__ == "__main__":
    main(sys.argv[1], int(sys.argv[2]), int(sys.argv[3]), sys.argv[4])
