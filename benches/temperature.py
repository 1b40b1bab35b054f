#!/usr/bin/env python3
"""Band held over temperature at one corner's process and supply, run by signoff as the command bench temperature.

The vco is swept at -40 and 125 C. For each ratio the band is chosen at one
temperature as the one nearest the target at the middle preset, vdd/2, and its
lock voltage is found at the other temperature. The band search can end on that
band's neighbour when its count falls near the threshold, and the neighbour
holds with less margin.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.ngspice import BenchError, environment, together  # noqa: E402
from benches.spur import REFERENCE_HZ, RATIOS, WINDOW, ring_sweep  # noqa: E402
from measure.temperature import chosen_band, lock_voltage, margin_mv  # noqa: E402
from measure.waves import WaveError  # noqa: E402

COLD, HOT = -40, 125
LEVELS = (0.35, 0.6, 0.85)


def main():
    folder, vdd = environment()
    preset = vdd / 2
    points = [(band, volts) for band in range(16) for volts in LEVELS]
    # the two sweeps are independent and run at once
    runs = together(*(lambda temperature=temperature: ring_sweep(folder, vdd, points, f"sweep_{temperature}c", temperature)
                      for temperature in (COLD, HOT)))
    cpu = sum(seconds for _, seconds in runs)
    sweeps = {temperature: {band: [(volts, found[band, volts]) for volts in LEVELS] for band in range(16)}
              for temperature, (found, _) in zip((COLD, HOT), runs)}

    margins = {}
    for ratio in RATIOS:
        target = ratio * REFERENCE_HZ
        for chosen_at, held_at, chosen, held in ((COLD, HOT, "cold", "hot"), (HOT, COLD, "hot", "cold")):
            band = chosen_band(sweeps[chosen_at], preset, target)
            volts = lock_voltage(sweeps[held_at][band], target)
            margins[held, ratio] = margin_mv(volts, WINDOW)
            print(f"band_{chosen}_n{ratio} = {band}")
            print(f"vlock_{held}_n{ratio}_v = {volts:.4f}")
            print(f"margin_{held}_n{ratio}_mv = {margins[held, ratio]:.1f}")
    (_, ratio), least = min(margins.items(), key=lambda item: item[1])
    print(f"hold_worst_ratio = {ratio}")
    print(f"hold_margin_mv = {least:.1f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError) as error:
        print(f"temperature: {error}", file=sys.stderr)
        sys.exit(1)
