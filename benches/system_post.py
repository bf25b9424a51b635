import os
import sys
from pathlib import Path

import numpy as np

from measure import compression, figures, rawfile

FREQUENCY = 2.44e9
PERIODS = 20
WINDOW_ENDS = {"00": 2.4e-6, "01": 2.51e-6, "11": 2.64e-6, "10": 3.04e-6}

# the tester holds ATEST at 0 V until here, while VDD comes up
RAMP_END = 0.3e-6

# the replica carries about 85 uA at tt and at least half of that at any corner, and no
# current may flow from a grounded ATEST while VDD is low; the decoder's edges couple
# spikes under 1 uA onto the pin, so the mean over the ramp is held
REPLICA_FLOOR_UA = 20.0
RAMP_CEILING_UA = 1.0

# an ATEST clamp that works leaves millivolts on the tester's line
CLAMPED_CEILING_V = 0.02

# Readings must have stopped moving by the window's end. The code edges move M1's current
# by about 1 % per us for a few tens of ns, and a bias still settling moves several times
# faster. ATEST settles on the tester's line with a time constant near 0.1 us, so 5 mV per
# us leaves 0.5 mV, under the 0.87 mV that moves the detector's gain estimate by 1 dB.
DRIFT_GAP = 40e-9
BIAS_DRIFT_CEILING = 0.03e6
READING_DRIFT_CEILING = 5e-3 * 1e6

# in code 10 ATEST reads DET through the test bus's follower, one low-threshold PMOS
# source-gate voltage above it (0.67 to 0.82 V over the corners)
FOLLOWER_OFFSET_V = (0.5, 1.0)


def value_at(plot, name, time):
    return float(np.interp(time, plot["time"], plot[name]))


def window(plot, end):
    keep = (plot["time"] > end - (PERIODS + 1) / FREQUENCY - DRIFT_GAP) & (plot["time"] <= end + 1e-15)
    return {name: vector[keep] for name, vector in plot.items()}


def window_gain(plot, end):
    """Gain from the source EMF to OUT over the last periods before end."""
    part = window(plot, end)
    return compression.gain_db(part["time"], part["v(out)"], part["v(emf)"], FREQUENCY, PERIODS)


def ramp_checks(plot):
    """Current from the grounded ATEST pin while VDD comes up. Returns the failures."""
    during = plot["time"] <= RAMP_END
    time, current = plot["time"][during], plot["i(vhold)"][during]
    peak_ua = 1e6 * float(np.max(np.abs(current)))
    mean_ua = 1e6 * abs(float(np.trapezoid(current, time) / (time[-1] - time[0])))
    print(f"ramp_atest_peak_ua = {peak_ua:.4f}")
    print(f"ramp_atest_ua = {mean_ua:.4f}")
    if mean_ua > RAMP_CEILING_UA:
        return [f"ramp: {mean_ua:.2f} uA flows from the grounded ATEST pin while VDD is low"]
    return []


def code_checks(plot, vdd):
    """Each code's enables as seen at ATEST, and each reading's drift. Returns the failures."""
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

        part = window(plot, end)
        drop = part["v(xdut.vddf)"] - part["v(out)"]
        bias_drift = compression.drift(part["time"], drop, FREQUENCY, PERIODS, DRIFT_GAP)
        bias_drift /= compression.mean_level(part["time"], drop, FREQUENCY, PERIODS)
        print(f"code_{code}_bias_drift_pct_per_us = {bias_drift * 1e-4:.4f}")
        if abs(bias_drift) > BIAS_DRIFT_CEILING:
            failures.append(f"code {code}: M1's current still moves {bias_drift * 1e-4:.2f} % per us")

        if code == "10":
            reading_drift = compression.drift(part["time"], part["v(atest)"], FREQUENCY, PERIODS, DRIFT_GAP)
            print(f"code_10_atest_drift_mv_per_us = {reading_drift * 1e-3:.4f}")
            if abs(reading_drift) > READING_DRIFT_CEILING:
                failures.append(f"code 10: ATEST still moves {reading_drift * 1e-3:.3f} mV per us")
            if not FOLLOWER_OFFSET_V[0] < atest - det < FOLLOWER_OFFSET_V[1]:
                failures.append(f"code 10: ATEST {atest:.4f} V does not follow DET {det:.4f} V through the buffer")
        elif code == "01":
            if tester_ua < REPLICA_FLOOR_UA:
                failures.append(f"code 01: {tester_ua:.2f} uA reaches the tester, so the replica is not on the bus")
        elif atest > CLAMPED_CEILING_V:
            failures.append(f"code {code}: ATEST sits at {atest:.3f} V, so the clamp does not hold it")
    return failures


def finish(failures, gain):
    """Print the failed checks and their count, then the gain, which a failed check withholds."""
    for failure in failures:
        print(f"check failed: {failure}")
    print(f"check_failures = {len(failures)}")
    if failures:
        sys.exit(1)
    print(f"gain_db = {gain:.3f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    plot = rawfile.last(folder / "system.raw", "Transient Analysis")

    gains = []
    for code, end in WINDOW_ENDS.items():
        gain = window_gain(plot, end)
        print(f"code_{code}_gain_db = {gain:.3f}")
        gains.append(gain)

    finish(ramp_checks(plot) + code_checks(plot, vdd), figures.worst(gains, "min"))


if __name__ == "__main__":
    main()
