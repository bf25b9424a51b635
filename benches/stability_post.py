import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import rawfile, rf

SHIFT_LIMIT_PCT = 1.0


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    bias = rawfile.last(folder / "stability_op.raw")
    ported, plain = float(bias["iported"][0]), float(bias["iplain"][0])
    shift = 100 * (ported / plain - 1)
    print(f"m1_current_ma = {1e3 * plain:.5f}")
    print(f"m1_current_shift_pct = {shift:.5g}")

    sweep = rawfile.last(folder / "stability.raw")
    two_port = rf.network(
        np.real(sweep["frequency"]), sweep["s_1_1"], sweep["s_2_1"], sweep["s_1_2"], sweep["s_2_2"]
    )
    rf.check_forward(two_port)

    # with the ports pulling M1 off its operating point, mu describes another circuit
    if abs(shift) > SHIFT_LIMIT_PCT:
        print(f"no stability figure: the ports move M1's current by {shift:.3g} % against the plain operating point")
        return
    print(f"mu_min = {np.min(rf.mu(two_port)):.6g}")


if __name__ == "__main__":
    main()
