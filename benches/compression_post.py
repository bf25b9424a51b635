import os
import sys
from pathlib import Path

from measure import compression, rawfile

LEVELS_DBM = [-40, -32, -28, -26, -24, -22, -19, -16]
FREQUENCY = 2.44e9
PERIODS = 10


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    output_peak, source_peak = [], []
    for index, level in enumerate(LEVELS_DBM):
        plot = rawfile.last(folder / f"compression_{index}.raw", "Transient Analysis")
        output_peak.append(compression.fundamental(plot["time"], plot["v(out)"], FREQUENCY, PERIODS))
        source_peak.append(compression.fundamental(plot["time"], plot["v(emf)"], FREQUENCY, PERIODS))

    expected = compression.available_dbm_to_emf(LEVELS_DBM)
    for index, (got, want) in enumerate(zip(source_peak, expected)):
        if abs(got / want - 1) > 0.01:
            sys.exit(f"level {index}: source EMF {got:.4g} V, expected {want:.4g} V")

    for level, peak in zip(LEVELS_DBM, output_peak):
        print(f"out_peak_mv_minus_{abs(level)}_dbm = {1e3 * peak:.4f}")
    p1db = compression.input_p1db(LEVELS_DBM, output_peak)
    if p1db is None:
        print(f"note: gain is within 1 dB of its small-signal value up to {LEVELS_DBM[-1]} dBm, so that level is printed")
        p1db = LEVELS_DBM[-1]
    print(f"p1db_dbm = {p1db:.3f}")


if __name__ == "__main__":
    main()
