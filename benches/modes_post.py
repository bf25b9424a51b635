import os
from pathlib import Path

import numpy as np

from benches.system_post import finish
from benches.wake_post import tone_gain
from measure import rawfile

# window ends: power-down at EN's edge, 1.5 us after EN rises, 0.5 us after LOW_GAIN rises,
# 0.2 us after EN falls
WINDOW_ENDS = {"off": 0.1e-6, "on": 1.6e-6, "low": 2.1e-6, "off_again": 2.3e-6}

# the gain step's target
STEP_RANGE_DB = (10.0, 14.0)

# power-down must take at least this much off the normal gain
ISOLATION_FLOOR_DB = 30.0

# the supply current at the operating point in power-down, at the limit of the powerdown bench's row
OFF_CURRENT_CEILING_UA = 1.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    plot = rawfile.last(folder / "modes.raw", "Transient Analysis")

    gains = {mode: tone_gain(plot, end) for mode, end in WINDOW_ENDS.items()}
    for mode, gain in gains.items():
        print(f"{mode}_gain_db = {gain:.3f}")

    failures = []
    for mode in ("off", "off_again"):
        isolation = gains["on"] - gains[mode]
        if isolation < ISOLATION_FLOOR_DB:
            failures.append(f"{mode}: power-down takes only {isolation:.1f} dB off the gain")
    step = gains["on"] - gains["low"]
    if not STEP_RANGE_DB[0] <= step <= STEP_RANGE_DB[1]:
        failures.append(f"low: the gain steps down {step:.2f} dB")
    off_ua = -1e6 * float(np.interp(WINDOW_ENDS["off"] - 1e-9, plot["time"], plot["i(vsupply)"]))
    print(f"off_supply_ua = {off_ua:.4f}")
    if off_ua > OFF_CURRENT_CEILING_UA:
        failures.append(f"off: the supply draws {off_ua:.3f} uA in power-down")

    finish(failures, gains["on"])


if __name__ == "__main__":
    main()
