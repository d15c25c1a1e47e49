import datetime
import math
import sys
from collections import defaultdict

import numpy

from mim import MODELS

SAMPLES = 40
NOMINAL_TOLERANCE = 0.01
Z_95 = 1.959964


def sigma_band(samples):
    """95 % interval of a sample sigma over the true sigma (Wilson-Hilferty)."""
    freedom = samples - 1
    spread = math.sqrt(2 / (9 * freedom))
    low = freedom * (1 - 2 / (9 * freedom) - Z_95 * spread) ** 3
    high = freedom * (1 - 2 / (9 * freedom) + Z_95 * spread) ** 3
    return math.sqrt(low / freedom), math.sqrt(high / freedom)


def read_log(path):
    nominal, samples = {}, defaultdict(dict)
    with open(path) as log:
        for line in log:
            fields = line.split()
            if len(fields) == 4 and fields[0] == "nominal":
                nominal[float(fields[1])] = (float(fields[2]), float(fields[3]))
            elif len(fields) == 6 and fields[0] == "sample":
                samples[float(fields[2])][int(fields[1])] = tuple(float(value) for value in fields[3:])
    return nominal, samples


def main(kit_name, log_path):
    kit = MODELS[kit_name]
    nominal, samples = read_log(log_path)
    print(f"matching.py {kit_name}, {datetime.date.today().isoformat()}, {log_path}")
    problems = []
    low, high = sigma_band(SAMPLES)

    # NOMINAL AGAINST HAND
    print(f"{kit.device}: nominal C against the model's coefficients by hand")
    print(f"  {'side um':>8} {'hand fF':>9} {'sim fF':>9} {'diff %':>8}")
    for side in sorted(nominal):
        hand = kit.capacitance(side, side) * 1e15
        simulated = nominal[side][0]
        difference = simulated / hand - 1
        print(f"  {side:8.2f} {hand:9.3f} {simulated:9.3f} {difference * 100:8.3f}")
        if abs(difference) > NOMINAL_TOLERANCE or nominal[side][1] != simulated:
            problems.append(f"nominal C at {side} um is off the hand value or unequal in the pair")

    # RATIO SPREAD
    print(f"ratio of two equal units, {SAMPLES} seeds; the sample sigma lies within "
          f"{low:.2f} to {high:.2f} of the true sigma in 95 % of studies")
    print(f"  {'side um':>8} {'seeds':>5} {'mean C fF':>10} {'mean ppm':>9} {'sigma %':>8} {'coef %':>8} "
          f"{'sim/coef':>9}")
    for side in sorted(samples):
        seeds = sorted(samples[side])
        if seeds != list(range(1, SAMPLES + 1)):
            problems.append(f"{side} um has seeds {seeds[:3]}... instead of 1 to {SAMPLES}")
            continue
        values = numpy.array([samples[side][seed] for seed in seeds])
        deviation = values[:, 2] * 1e-6
        sigma = numpy.std(deviation, ddof=1)
        coefficient = kit.ratio_sigma(side, side)
        mean_c = values[:, :2].mean()
        share = sigma / coefficient
        mark = "" if low <= share <= high else "  outside"
        print(f"  {side:8.2f} {len(seeds):5d} {mean_c:10.3f} {deviation.mean() * 1e6:9.0f} {sigma * 100:8.3f} "
              f"{coefficient * 100:8.3f} {share:9.2f}{mark}")

    for problem in problems:
        print(f"problem: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
