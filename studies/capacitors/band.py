import datetime
import math
import os
import sys

from mim import KITS
from ostprim import kits as product_kits
from ostprim.output import read_toml
from ostprim.primitives import cap_array

BOLTZMANN = 1.380649e-23
NOISE_LIMIT_V = 400e-6
PITCH_UM = 10.0
TEMPERATURES_C = (27.0, 85.0)
SAMPLINGS = 2
NODE_CAPACITORS = 2  # the summing node carries both capacitors of the divider
DIVIDER_GAIN = 0.5
SLICE_SIZES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "designs", "sizes", "sky130.toml")


def least_capacitance(temperature_c):
    """Least capacitance in F of each divider capacitor: the kT/C noise of every sampling
    on the summing node, referred to the input through the divider."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    return SAMPLINGS * kt / NODE_CAPACITORS / (DIVIDER_GAIN * NOISE_LIMIT_V) ** 2


def slice_noise(unit_c, cin, cr, ch, temperature_c):
    """Input-referred kT/C noise in V rms of the slice's three samplings.

    The two samplings on the summing node reach the input as the node's capacitance over
    Cin, with VS held or driven alike. The sampling on VS adds to the held signal level as it
    is, and the switch sees the hold capacitor and Cin in series with the rest of the node.
    Counts are in units, and G's and VS's own parasitics are left out, so this is a floor."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    cin, cr, ch = cin * unit_c, cr * unit_c, ch * unit_c
    node = cin + cr
    power = SAMPLINGS * kt / node * (node / cin) ** 2 + kt / (ch + cin * cr / node)
    return math.sqrt(power)


def slice_bands(kit, unit, counts, across=2):
    """Rows and height of each array of the slice, with one dummy row at each end."""
    bands = {}
    for name, units in counts.items():
        rows = math.ceil(units / across) + 2
        bands[name] = dict(units=units, rows=rows, height=rows * (unit + kit.gap_um))
    return bands


def single_plate_area(kit, capacitance):
    """Area in um2 of one square plate of the given capacitance."""
    low, high = 0.0, 100.0
    for _ in range(60):
        side = (low + high) / 2
        low, high = (side, high) if kit.capacitance(side, side) < capacitance else (low, side)
    return low * low


def pattern(units_across, rows):
    """Common-centroid rows of A and B: a unit and its image through the centre belong to
    one capacitor."""
    grid = [[None] * units_across for _ in range(rows)]
    pairs = units_across * rows // 2
    left = {"A": pairs // 2, "B": pairs - pairs // 2}
    for index in range(pairs):
        row, column = divmod(index, units_across)
        name = "A" if (row + column) % 2 == 0 else "B"
        if left[name] == 0:
            name = "B" if name == "A" else "A"
        left[name] -= 1
        grid[row][column] = grid[rows - 1 - row][units_across - 1 - column] = name
    for name in "AB":
        places = [(r, c) for r in range(rows) for c in range(units_across) if grid[r][c] == name]
        centroid = tuple(sum(p[i] for p in places) / len(places) for i in (0, 1))
        assert centroid == ((rows - 1) / 2, (units_across - 1) / 2), (name, centroid)
    return grid


def check_slot(product, kit, unit):
    """The array's slot across the column must be the unit and its gap, so that the units
    tile the pitch. On SG13G2 the PCell's TopMetal1 can set a wider slot."""
    slot, _ = cap_array.slots(product, unit)
    if slot > unit + kit.gap_um + 1e-9:
        raise SystemExit(f"band.py: a {unit:.3f} um unit on {kit.name} takes a slot of {slot:.3f} um in the array, "
                         f"over the {unit + kit.gap_um:.3f} um of its gap; its top plate sets the slot")


def candidates(kit, capacitance, product):
    across = 1
    while True:
        unit = kit.snap_down(PITCH_UM / across - kit.gap_um)
        if unit < kit.least_unit_um:
            return
        check_slot(product, kit, unit)
        unit_c = kit.capacitance(unit, unit)
        units = math.ceil(capacitance / unit_c - 1e-9)
        while units % 2 or (2 * units) % across:
            units += 1
        rows = 2 * units // across + 2
        yield dict(across=across, unit=unit, unit_c=unit_c, units=units, total_c=units * unit_c, rows=rows,
                   height=rows * (unit + kit.gap_um), sigma=kit.ratio_sigma(unit, unit, units))
        across += 1


def main():
    print(f"band.py, {datetime.date.today().isoformat()}")
    print(f"input noise limit {NOISE_LIMIT_V * 1e6:.0f} uV rms, column pitch {PITCH_UM:g} um, "
          f"{SAMPLINGS} samplings on {NODE_CAPACITORS} C, divider gain {DIVIDER_GAIN:g}")
    for temperature in TEMPERATURES_C:
        print(f"  {temperature:4.0f} C: C >= {least_capacitance(temperature) * 1e15:6.1f} fF")

    chosen = []
    for kit in KITS.values():
        product = product_kits.load(kit.name)
        print()
        print(f"{kit.name} {kit.device}: unit gap {kit.gap_um:.2f} um ({kit.gap_rules}), "
              f"least unit {kit.least_unit_um:.2f} um ({kit.least_unit_rules})")
        for temperature in TEMPERATURES_C:
            capacitance = least_capacitance(temperature)
            print(f"  {temperature:.0f} C, one square plate of {capacitance * 1e15:.1f} fF: "
                  f"{single_plate_area(kit, capacitance):.1f} um2")
        print(f"  {'temp':>5} {'across':>6} {'unit um':>8} {'unit fF':>8} {'units':>6} {'C fF':>7} "
              f"{'rows':>5} {'band um':>8} {'ratio sigma %':>14}")
        for temperature in TEMPERATURES_C:
            options = list(candidates(kit, least_capacitance(temperature), product))
            best = min(options, key=lambda option: (round(option["height"], 6), option["total_c"]))
            for option in options:
                mark = "  <" if option is best else ""
                print(f"  {temperature:5.0f} {option['across']:6d} {option['unit']:8.3f} "
                      f"{option['unit_c'] * 1e15:8.2f} {option['units']:6d} {option['total_c'] * 1e15:7.1f} "
                      f"{option['rows']:5d} {option['height']:8.2f} {option['sigma'] * 100:14.3f}{mark}")
            chosen.append((kit, temperature, best))

    print()
    print("least band per kit and temperature (A, B the two capacitors, D a dummy; first row at the top)")
    for kit, temperature, best in chosen:
        print(f"  {kit.name} {temperature:.0f} C: {best['units']} units of {best['unit']:.3f} um a capacitor, "
              f"{best['across']} across, {best['rows']} rows, band {best['height']:.2f} um")
        grid = pattern(best["across"], best["rows"] - 2)
        for line in [["D"] * best["across"]] + grid + [["D"] * best["across"]]:
            print("    " + " ".join(line))

    # SLICE CAPACITORS WITH THE HOLD CAPACITOR
    sizes = read_toml(SLICE_SIZES, "sizes file")
    kit = KITS[sizes["kit"]]
    unit = sizes["caps"]["unit_um"]
    if sizes["hold_caps"]["unit_um"] != unit:
        raise SystemExit(f"band.py: the hold capacitor's unit {sizes['hold_caps']['unit_um']} um is not the "
                         f"divider's {unit} um")
    cin, cr = sizes["caps"]["counts"]
    ch = sum(sizes["hold_caps"]["counts"])
    unit_c = kit.capacitance(unit, unit)
    print()
    print(f"slice capacitors on {kit.name}, from the sizes file: {unit:.2f} um units of {unit_c * 1e15:.2f} fF, "
          f"Cin {cin}, Cr {cr} and the hold capacitor {ch} units")
    bands = slice_bands(kit, unit, {"divider (Cin, Cr)": cin + cr, "hold capacitor": ch})
    for name, band in bands.items():
        print(f"  {name}: {band['units']} units, {band['rows']} rows, band {band['height']:.2f} um")
    print(f"  both arrays: {sum(band['height'] for band in bands.values()):.2f} um")
    print(f"  ratio sigma of Cin over Cr (coefficient): "
          f"{100 * kit.unit_sigma(unit, unit) * math.sqrt(1 / cin + 1 / cr):.3f} %")
    for temperature in TEMPERATURES_C:
        print(f"  {temperature:.0f} C: input-referred kT/C {slice_noise(unit_c, cin, cr, ch, temperature) * 1e6:.0f} uV "
              f"rms, three samplings (limit {NOISE_LIMIT_V * 1e6:.0f} uV)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
