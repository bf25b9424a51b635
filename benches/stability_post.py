import os
from pathlib import Path

import numpy as np

from measure import rawfile, rf

SHIFT_LIMIT_PCT = 1.0
BAND = (2.4e9, 2.4835e9)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    bias = rawfile.last(folder / "stability_op.raw", "Operating Point")
    ported, plain = float(bias["drop_ported"][0]), float(bias["drop_plain"][0])
    shift = 100 * (ported / plain - 1)
    print(f"rload_drop_v = {plain:.5f}")
    print(f"m1_current_shift_pct = {shift:.5g}")

    two_ports = {}
    for name, raw in (("mu_min", "stability.raw"), ("mu_min_low", "stability_low.raw")):
        sweep = rawfile.last(folder / raw, "SP Analysis")
        two_ports[name] = rf.network(
            np.real(sweep["frequency"]), sweep["s_1_1"], sweep["s_2_1"], sweep["s_1_2"], sweep["s_2_2"]
        )
        rf.check_forward(two_ports[name], BAND)

    # with the ports pulling M1 off its operating point, mu describes another circuit
    if abs(shift) > SHIFT_LIMIT_PCT:
        print(f"no stability figure: the ports move M1's current by {shift:.3g} % against the plain operating point")
        return
    for name, two_port in two_ports.items():
        print(f"{name} = {np.min(rf.mu(two_port)):.6g}")


if __name__ == "__main__":
    main()
