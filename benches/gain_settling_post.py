import os
import sys
from pathlib import Path

import numpy as np

from benches import wake_post
from measure import compression, rawfile

# the deck's tone windows: one every 100 ns, the first ending at the LOW_GAIN edge and the
# last, which gives the settled gain, 2.2 us after it
EDGE = 50e-9
ENDS = wake_post.window_ends(EDGE, 100e-9, 23)

BAND_DB = 0.5
RUNS = {"down": "settle_down.raw", "up": "settle_up.raw"}
TIMES = ("settle_down_us", "settle_up_us", "settle_us")
FAILING_SENSE_V = 9.0


def settling(plot):
    """Figures of one edge: the window gains, the settling time into the band and VB2's droop."""
    gains = wake_post.readings(plot, ENDS)[0]
    figures = {f"{wake_post.window_name(end, EDGE)}_gain_db": gain for end, gain in zip(ENDS, gains)}
    figures["settled_gain_db"] = gains[-1]
    figures["step_db"] = gains[0] - gains[-1]
    figures["settle_us"] = wake_post.ready_us(np.abs(gains[:-1] - gains[-1]) <= BAND_DB, ENDS)

    before = plot["time"] <= EDGE
    after = plot["time"] > EDGE
    figures["vb2_droop_mv"] = 1e3 * (np.mean(plot["v(xdut.vb2)"][before]) - np.min(plot["v(xdut.vb2)"][after]))
    figures["sense_peak_v"] = float(np.max(plot["v(xdut.xmirror.sense)"][after]))
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst, sense = 0.0, 0.0
    try:
        results = {}
        for direction, raw in RUNS.items():
            plot = rawfile.last(folder / raw, "Transient Analysis")
            missing = [name for name in ("v(xdut.vb2)", "v(xdut.xmirror.sense)") if name not in plot]
            if missing:
                raise wake_post.WakeError(f"{raw} lacks {', '.join(missing)}")
            results[direction] = settling(plot)
    except (OSError, rawfile.RawFileError, compression.CompressionError, wake_post.WakeError) as error:
        for name in TIMES:
            print(f"{name} = {wake_post.FAILING_US:.3f}")
        print(f"sense_peak_v = {FAILING_SENSE_V:.3f}")
        sys.exit(f"gain_settling: {error}")

    for direction, figures in results.items():
        for name, value in figures.items():
            print(f"{direction}_{name} = {value:.3f}")
        worst = max(worst, figures["settle_us"])
        sense = max(sense, figures["sense_peak_v"])
    print(f"sense_peak_v = {sense:.4f}")
    print(f"settle_us = {worst:.3f}")


if __name__ == "__main__":
    main()
