import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/test_decoder.sv", ROOT / "rtl/test_decoder_tb.sv"]


class LogicError(RuntimeError):
    pass


def counts(log):
    """Failures and checks that the decoder testbench printed, held against its own error lines."""
    found = {}
    for name in ("failures", "checks"):
        values = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        if len(values) != 1:
            raise LogicError(f"the testbench printed {len(values)} '{name} = N' lines, not one")
        if not re.fullmatch(r"\d+", values[0]):
            raise LogicError(f"unreadable count: {name} = {values[0]}")
        found[name] = int(values[0])
    if found["checks"] == 0:
        raise LogicError("the testbench made no checks")
    errors = len(re.findall(r"^error: ", log, re.MULTILINE))
    if errors != found["failures"]:
        raise LogicError(f"the testbench printed {errors} error lines but counted {found['failures']} failures")
    return found["failures"], found["checks"]


def run(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{command[0]} exited with {done.returncode}; see {folder / log}")
    return done.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        run(["iverilog", "-g2012", "-Wall", "-o", "test_decoder_tb.vvp", *map(str, SOURCES)], folder, "iverilog.log")
        failures, checks = counts(run(["vvp", "-n", "test_decoder_tb.vvp"], folder, "vvp.log"))
    except (OSError, LogicError) as error:
        sys.exit(f"logic bench: {error}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
