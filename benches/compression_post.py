import os
import sys
from pathlib import Path

from measure import compression, rawfile

LEVELS_DBM = [-40, -32, -28, -26, -24, -22, -19, -16]

# low gain moves the output limit up by the step, so its levels reach further
LOW_GAIN_LEVELS_DBM = [-40, -28, -20, -16, -14, -12, -10, -8]
FREQUENCY = 2.44e9
PERIODS = 10


def main(levels=LEVELS_DBM):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    output_peak, source_peak = [], []
    for index, level in enumerate(levels):
        plot = rawfile.last(folder / f"compression_{index}.raw", "Transient Analysis")
        output_peak.append(compression.fundamental(plot["time"], plot["v(out)"], FREQUENCY, PERIODS))
        source_peak.append(compression.fundamental(plot["time"], plot["v(emf)"], FREQUENCY, PERIODS))

    expected = compression.available_dbm_to_emf(levels)
    for index, (got, want) in enumerate(zip(source_peak, expected)):
        if abs(got / want - 1) > 0.01:
            sys.exit(f"level {index}: source EMF {got:.4g} V, expected {want:.4g} V")

    for level, peak in zip(levels, output_peak):
        print(f"out_peak_mv_minus_{abs(level)}_dbm = {1e3 * peak:.4f}")
    p1db = compression.input_p1db(levels, output_peak)
    if p1db is None:
        print(f"note: gain is within 1 dB of its small-signal value up to {levels[-1]} dBm, so that level is printed")
        p1db = levels[-1]
    print(f"p1db_dbm = {p1db:.3f}")


if __name__ == "__main__":
    main(LOW_GAIN_LEVELS_DBM if sys.argv[1:] == ["low"] else LEVELS_DBM)
