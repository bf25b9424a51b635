import os
import sys
from pathlib import Path

import numpy as np

from benches.system_post import FREQUENCY, window
from measure import compression, rawfile

# the deck's tone windows: 12 periods each, one every 50 ns, the first ending at EN's edge
# and the last, which gives the settled values, 2.2 us after it
EN_RISE = 50e-9
SPACING = 50e-9
WINDOWS = 45

# The input network rings up over the first few periods of a window, so only the last six
# are read. window_gain reads 20 periods and needs longer windows than the CPU budget allows.
PERIODS = 6

CURRENT_BAND = 0.05
GAIN_BAND_DB = 0.2
FAILING_US = 99.0

# a dead reference leaves leakage alone across Rload, and the start-up leg must be off
SETTLED_DROP_FLOOR = 0.1
LEG_SHARE_CEILING = 0.01

VECTORS = ("v(out)", "v(emf)", "v(xdut.vddf)", "v(xdut.xref.kick_source)", "v(xdut.xref.ref_source)")
TIMES = ("current_ready_us", "gain_ready_us", "ready_us")


class WakeError(ValueError):
    pass


def window_ends(edge=EN_RISE, spacing=SPACING, windows=WINDOWS):
    return edge + spacing * np.arange(windows)


def window_name(end, edge=EN_RISE):
    return f"window_{round((end - edge) * 1e9):04d}ns"


def tone_gain(plot, end=None):
    """Gain in dB from the source EMF to OUT over the last periods of a tone window, or of the plot."""
    part = plot if end is None else window(plot, end)
    return compression.gain_db(part["time"], part["v(out)"], part["v(emf)"], FREQUENCY, PERIODS)


def readings(plot, ends=None):
    """Gain in dB, the mean drop across Rload and the start-up leg's share, for each window."""
    ends = window_ends() if ends is None else ends
    missing = [name for name in ("time",) + VECTORS if name not in plot]
    if missing:
        raise WakeError(f"the record lacks {', '.join(missing)}")
    if plot["time"][-1] < ends[-1]:
        raise WakeError(f"the record stops at {plot['time'][-1] * 1e6:.3f} us, before the settled window")

    gains, drops, shares = [], [], []
    for end in ends:
        part = window(plot, end)
        time = part["time"]
        gains.append(tone_gain(part))
        drops.append(compression.mean_level(time, part["v(xdut.vddf)"] - part["v(out)"], FREQUENCY, PERIODS))
        kick = compression.mean_level(time, part["v(xdut.xref.kick_source)"], FREQUENCY, PERIODS)
        reference = compression.mean_level(time, part["v(xdut.xref.ref_source)"], FREQUENCY, PERIODS)
        shares.append(kick / reference if reference > 0 else np.inf)
    return np.array(gains), np.array(drops), np.array(shares)


def ready_us(inside, ends=None):
    """Time from the edge, where the first window ends, to the first window from which every
    later window is in its band.

    inside holds every window but the settled one. A value still outside its band in the
    last of them gives the failing time.
    """
    ends = window_ends() if ends is None else ends
    inside = np.asarray(inside, dtype=bool)
    if inside.size == 0 or not inside[-1]:
        return FAILING_US
    outside = np.flatnonzero(~inside)
    first = outside[-1] + 1 if outside.size else 0
    return float((ends[first] - ends[0]) * 1e6)


def wake_figures(gains, drops, shares):
    """Printed figures in order, the times starting at their failing value."""
    figures = dict.fromkeys(TIMES, FAILING_US)
    settled_gain, settled_drop, settled_share = gains[-1], drops[-1], shares[-1]
    current_error = drops / settled_drop - 1 if settled_drop > 0 else np.full(drops.shape, np.inf)

    for end, gain, error in zip(window_ends(), gains, current_error):
        figures[f"{window_name(end)}_gain_db"] = gain
        figures[f"{window_name(end)}_current_pct"] = 100 * error
    figures["settled_gain_db"] = settled_gain
    figures["settled_drop_v"] = settled_drop
    figures["leg_share_pct"] = 100 * settled_share

    if settled_drop > SETTLED_DROP_FLOOR and abs(settled_share) <= LEG_SHARE_CEILING:
        figures["current_ready_us"] = ready_us(np.abs(current_error[:-1]) <= CURRENT_BAND)
        figures["gain_ready_us"] = ready_us(np.abs(gains[:-1] - settled_gain) <= GAIN_BAND_DB)
        figures["ready_us"] = max(figures["current_ready_us"], figures["gain_ready_us"])

    # times last, so that they follow the windows in the log
    return {name: figures[name] for name in figures if name not in TIMES} | {name: figures[name] for name in TIMES}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        plot = rawfile.last(folder / "wake.raw", "Transient Analysis")
        figures = wake_figures(*readings(plot))
    except (OSError, rawfile.RawFileError, compression.CompressionError, WakeError) as error:
        for name in TIMES:
            print(f"{name} = {FAILING_US:.3f}")
        sys.exit(f"wake: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
