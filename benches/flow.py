import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build/flow/results/sky130hd/test_decoder/base"
LOGS = ROOT / "build/flow/logs/sky130hd/test_decoder/base"
LIBRARIES = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
CHECKS = ("setup", "hold")

# OpenSTA reports an unconstrained path as a slack of about 1e30
UNCONSTRAINED_NS = 1e6


class FlowError(RuntimeError):
    pass


def route_drc_errors(report):
    """Violations after detailed routing, from the flow's 5_2_route.json text."""
    try:
        metrics = json.loads(report)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable route report: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"the route report has no DRC count (detailedroute__route__drc_errors = {value!r})")
    return value


def slacks(log):
    """Setup and hold slack in ns at each corner, from the timing script's log."""
    trouble = re.findall(r"^(?:\[(?:WARNING|ERROR)[^\]]*\]|Warning:|Error:).*$", log, re.MULTILINE)
    if trouble:
        raise FlowError(f"the timing run warned: {trouble[0]}")
    found = {}
    for corner, check, value in re.findall(r"^slack (\S+) (\S+) (\S+)$", log, re.MULTILINE):
        if (corner, check) in found:
            raise FlowError(f"{check} slack at {corner} printed twice")
        try:
            found[corner, check] = float(value)
        except ValueError:
            raise FlowError(f"unreadable {check} slack at {corner}: {value}") from None
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in found:
                raise FlowError(f"no {check} slack at {corner}")
            value = found[corner, check]
            if not math.isfinite(value) or abs(value) > UNCONSTRAINED_NS:
                raise FlowError(f"{check} at {corner} is unconstrained (slack {value})")
    extra = set(found) - {(corner, check) for corner in CORNERS for check in CHECKS}
    if extra:
        raise FlowError(f"unexpected slack lines: {sorted(extra)}")
    return found


def worst(found):
    """Least slack over every corner and check."""
    return min(found.values())


def timing(folder):
    environment = dict(
        os.environ,
        SLOW_LIB=str(LIBRARIES / CORNERS["slow"]),
        FAST_LIB=str(LIBRARIES / CORNERS["fast"]),
        ROUTED_ODB=str(RESULTS / "6_final.odb"),
        ROUTED_SPEF=str(RESULTS / "6_final.spef"),
        PROJECT_SDC=str(ROOT / "flow/test_decoder.sdc"),
    )
    for name in ("SLOW_LIB", "FAST_LIB", "ROUTED_ODB", "ROUTED_SPEF", "PROJECT_SDC"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"missing {environment[name]}; run make flow")
    done = subprocess.run(
        ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(ROOT / "flow/timing.tcl")],
        cwd=folder, env=environment, capture_output=True, text=True,
    )
    log = done.stdout + done.stderr
    (folder / "timing.log").write_text(log)
    if done.returncode != 0:
        raise FlowError(f"openroad exited with {done.returncode}; see {folder / 'timing.log'}")
    return slacks(log)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        errors = route_drc_errors((LOGS / "5_2_route.json").read_text())
        found = timing(folder)
    except (OSError, FlowError) as error:
        sys.exit(f"flow bench: {error}")
    print(f"route_drc_errors = {errors}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {found[corner, check]:.4f}")
    print(f"worst_slack_ns = {worst(found):.4f}")
    print("note: both corners were timed with the one SPEF that ORFS extracts (6_final.spef, from the platform's "
          "single OpenRCX model), not with maximum RC at slow and minimum RC at fast")


if __name__ == "__main__":
    main()
