import os
import sys
from pathlib import Path

import numpy as np

from measure import compression, figures, rawfile

FREQUENCY = 2.44e9
PERIODS = 20
WINDOW_ENDS = {"00": 2.4e-6, "01": 2.52e-6, "10": 2.72e-6, "11": 2.84e-6}
TESTER_HOLD = 0.9

# the replica carries about 85 uA at tt and at least half of that at any corner, and an off bus leaks nanoamperes
REPLICA_FLOOR_UA = 20.0
LEAKAGE_CEILING_UA = 1.0


def value_at(plot, name, time):
    return float(np.interp(time, plot["time"], plot[name]))


def window(plot, end):
    keep = (plot["time"] > end - (PERIODS + 1) / FREQUENCY) & (plot["time"] <= end + 1e-15)
    return {name: vector[keep] for name, vector in plot.items()}


def code_checks(plot, vdd):
    """Each code's enables as seen at ATEST. Returns the failures."""
    failures = []
    for code, end in WINDOW_ENDS.items():
        for pin, level in zip(("v(test1)", "v(test0)"), code):
            seen = value_at(plot, pin, end)
            if abs(seen - int(level) * vdd) > 0.05 * vdd:
                failures.append(f"code {code}: {pin} is {seen:.3f} V")
        atest, det = value_at(plot, "v(atest)", end), value_at(plot, "v(xdut.det)", end)
        tester_ua = -1e6 * value_at(plot, "i(vhold)", end)
        print(f"code_{code}_atest_v = {atest:.4f}")
        print(f"code_{code}_det_v = {det:.4f}")
        print(f"code_{code}_tester_ua = {tester_ua:.4f}")
        if code == "10":
            if abs(det - TESTER_HOLD) < 0.2:
                failures.append(f"code 10: DET at {det:.3f} V is too near the tester's hold to tell the two apart")
            if abs(atest - det) > 0.05:
                failures.append(f"code 10: ATEST {atest:.3f} V does not follow DET {det:.3f} V")
        elif code == "01":
            if tester_ua < REPLICA_FLOOR_UA:
                failures.append(f"code 01: {tester_ua:.2f} uA reaches the tester, so the replica is not on the bus")
        elif abs(tester_ua) > LEAKAGE_CEILING_UA:
            failures.append(f"code {code}: {tester_ua:.2f} uA flows at the held pin, so the bus is not isolated")
    return failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    plot = rawfile.last(folder / "system.raw", "Transient Analysis")

    gains = []
    for code, end in WINDOW_ENDS.items():
        part = window(plot, end)
        gain = compression.gain_db(part["time"], part["v(out)"], part["v(emf)"], FREQUENCY, PERIODS)
        print(f"code_{code}_gain_db = {gain:.3f}")
        gains.append(gain)

    failures = code_checks(plot, vdd)
    for failure in failures:
        print(f"check failed: {failure}")
    print(f"check_failures = {len(failures)}")
    if failures:
        sys.exit(1)
    print(f"gain_db = {figures.worst(gains, 'min'):.3f}")


if __name__ == "__main__":
    main()
