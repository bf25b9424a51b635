import os
from pathlib import Path

from measure import compression, rawfile

FREQUENCY = 2.44e9
PERIODS = 10


def gain_db(plot, end):
    keep = plot["time"] <= end + 1e-15
    return compression.gain_db(plot["time"][keep], plot["v(out)"][keep], plot["v(emf)"][keep], FREQUENCY, PERIODS)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    plot = rawfile.last(folder / "compression_settled.raw", "Transient Analysis")

    # periods 10 to 20, the window of the compression bench
    early = gain_db(plot, 20 / FREQUENCY)
    settled = gain_db(plot, plot["time"][-1])
    print(f"gain_early_db = {early:.4f}")
    print(f"gain_settled_db = {settled:.4f}")
    print(f"settled_minus_early_db = {settled - early:.4f}")


if __name__ == "__main__":
    main()
