import argparse
import csv
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

EXTRACTED = "extracted"
MODEL = "model"
RTL = "RTL"
ROUTED = "routed"

# row, parameter, conditions, view
PARAMETERS = [
    ("gain", "Voltage gain", "least over 2.4 to 2.4835 GHz", EXTRACTED),
    ("s11", "Input reflection S11", "greatest over 2.4 to 2.4835 GHz", EXTRACTED),
    ("nf", "Noise figure", "2.44 GHz, source at 290 K", EXTRACTED),
    ("p1db", "Input 1 dB compression point", "2.44 GHz, eight levels", EXTRACTED),
    ("rejection", "Supply rejection at OUT", "least over 100 MHz to 2.5 GHz", EXTRACTED),
    ("atest", "ATEST current error", "ATEST at 0.9 V, untrimmed", EXTRACTED),
    ("atest_mismatch", "ATEST current error, mismatch", "20 fixed-seed samples at tt", EXTRACTED),
    ("power", "Total power", "tt, test bus off", EXTRACTED),
    ("gain_step", "Gain step, bus off to replica", "2.44 GHz (stretch row)", EXTRACTED),
    ("detector_gain", "Gain estimate error from the detector", "-40 dBm tone (stretch row)", EXTRACTED),
    ("tester_gain_error", "Gain estimate error through a tester line", "150 pF line, codes 01, 11, 10 at the datasheet's waits", EXTRACTED),
    ("function", "Whole-circuit gain", "from the supply ramp, every TEST code", EXTRACTED),
    ("startup", "Start-up time", "after the 1 us supply ramp", EXTRACTED),
    ("startup_zero", "Start-up time", "from a forced zero-current state", EXTRACTED),
    ("startup_fast", "Start-up time", "after a 0.2 us supply ramp", EXTRACTED),
    ("startup_peak", "Start-up peak of M1's current", "against settled, both ramps, the restart and three supply dips", EXTRACTED),
    ("powerdown_current", "Power-down supply current", "EN low, worst of four off phases", EXTRACTED),
    ("powerdown_budget", "Power-down supply current, design budget", "the same figure", EXTRACTED),
    ("wake", "Wake-up time to a ready amplifier", "from EN's rising edge to current within 5% and gain within 0.2 dB", EXTRACTED),
    ("wake_current", "Wake-up time of M1's current", "from EN's rising edge to within 5%, worst of four", EXTRACTED),
    ("wake_peak", "Wake-up peak of M1's current", "against settled, worst of four", EXTRACTED),
    ("modes_gain", "Whole-circuit gain after wake-up", "1.5 us after EN rises, 2.44 GHz tone", EXTRACTED),
    ("stability", "Stability factor mu", "least over 10 MHz to 20 GHz", EXTRACTED),
    ("low_gain_step_least", "Gain step, normal to low gain", "least over 2.4 to 2.4835 GHz", EXTRACTED),
    ("low_gain_step_most", "Gain step, normal to low gain", "greatest over 2.4 to 2.4835 GHz", EXTRACTED),
    ("low_gain_s11", "Low-gain S11", "greatest over 2.4 to 2.4835 GHz", EXTRACTED),
    ("low_gain_nf", "Low-gain noise figure", "2.44 GHz, source at 290 K", EXTRACTED),
    ("low_gain_p1db", "Low-gain input 1 dB compression point", "2.44 GHz, eight levels up to -8 dBm", EXTRACTED),
    ("low_gain_settling", "Gain settling after a LOW_GAIN edge", "to within 0.5 dB, either edge", EXTRACTED),
    ("low_gain_current", "Low-gain supply current", "against normal gain", EXTRACTED),
    ("low_gain_stability", "Low-gain stability factor mu", "least over 10 MHz to 20 GHz", EXTRACTED),
    ("stress", "M1's current shift from drawn stress", "drawn sa and sb against none", EXTRACTED),
    ("beta_loop", "Beta multiplier loop gain", "1 kHz", EXTRACTED),
    ("replica_loop", "Diode replica phase margin", "loop opened at the replica's gate", EXTRACTED),
    ("model_gain", "Model gain error", "2.44 GHz, fitted at the same corner", MODEL),
    ("model_gain_least", "Model voltage gain", "least over 2.4 to 2.4835 GHz", MODEL),
    ("model_s11", "Model S11", "greatest over 2.4 to 2.4835 GHz", MODEL),
    ("model_nf", "Model noise figure", "2.44 GHz", MODEL),
    ("model_p1db", "Model input P1dB", "2.44 GHz", MODEL),
    ("logic", "Decoder check failures", "Icarus, every code sequence and power-on", RTL),
    ("flow_drc", "Decoder routed DRC violations", "sky130hd", ROUTED),
    ("flow_slack", "Decoder worst slack", "slow and fast corners, 5% derate", ROUTED),
]

DRAWN = ["lna_core", "bias_ref", "bias_mirror", "rail_filter", "detector", "test_bus", "coexist_lna"]

# figures that benches print beside their rows: bench, figure, parameter, unit
PRINTED = [
    ("startup", "supply_peak_ma", "Supply current peak, power-up on a 1 us ramp", "mA"),
    ("powerdown", "wake_supply_peak_ma", "Supply current peak, wake-up from EN", "mA"),
    ("powerdown", "on_supply_ma", "Supply current, settled", "mA"),
    ("power", "supply_low_ma", "Supply current, settled, low gain", "mA"),
    ("wake", "current_ready_us", "Wake-up, M1's current within 5%", "us"),
    ("wake", "gain_ready_us", "Wake-up, gain within 0.2 dB", "us"),
    ("gain_settling", "down_vb2_droop_mv", "VB2 droop, LOW_GAIN rising", "mV"),
    ("gain_settling", "up_vb2_droop_mv", "VB2 droop, LOW_GAIN falling", "mV"),
    ("stress", "m1_plain_ma", "M1's current, no stress (stress bench)", "mA"),
    ("stress", "m1_ma", "M1's current, drawn stress (stress bench)", "mA"),
    ("stress", "reference_shift_pct", "Reference current shift, drawn stress (stress bench)", "%"),
    ("tester", "replica_ua", "ATEST current at the end of the code-01 hold (tester bench)", "uA"),
    ("tester", "atest_shift_mv", "ATEST shift with a -40 dBm tone (tester bench)", "mV"),
]

# model parameter, meaning, unit, scale
MODEL_PARAMETERS = [
    ("rin", "input series resistance", "ohm", 1),
    ("cin", "input capacitance", "fF", 1e15),
    ("en", "input noise voltage", "nV/rtHz", 1e9),
    ("iq", "quiescent current", "mA", 1e3),
    ("gm", "transconductance", "mS", 1e3),
    ("a2", "second-order coefficient", "mA/V2", 1e3),
    ("a3", "third-order coefficient", "mA/V3", 1e3),
    ("vlow", "gate swing at which the current is held, low", "V", 1),
    ("vhigh", "gate swing at which the current is held, high", "V", 1),
    ("rout", "load to the filtered rail", "ohm", 1),
    ("gout", "output conductance to ground", "uS", 1e6),
    ("vout0", "OUT at which gout draws no current", "V", 1),
    ("cout", "output capacitance", "fF", 1e15),
    ("vedge", "OUT at M2's triode edge", "V", 1),
    ("vknee", "fall below vedge to zero current (fixed)", "V", 1),
    ("rrail", "rail filter resistance", "ohm", 1),
    ("crail", "rail filter capacitance", "pF", 1e12),
]


class RunError(RuntimeError):
    pass


def read_values(path):
    """Rows of a signoff values.csv as {row: {where: value}}."""
    if not path.exists():
        raise RunError(f"{path} is missing")
    found = {}
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RunError(f"{path} has no row, where and value columns")
        for entry in reader:
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}: row {entry.get('row')} at {entry.get('where')} has no number") from None
            found.setdefault(entry["row"], {})[entry["where"]] = value
    return found


def spread(values):
    """Min, typical and max of one row: corners give their least, tt and greatest; samples their least, mean and greatest."""
    samples = [value for where, value in values.items() if " sample " in where]
    if samples:
        return min(samples), float(np.mean(samples)), max(samples), len(samples)
    corners = [values[corner] for corner in CORNERS if corner in values]
    if not corners:
        raise RunError(f"no corner in {sorted(values)}")
    if len(corners) == 1:
        return None, corners[0], None, 1
    return min(corners), values.get("tt"), max(corners), len(corners)


def number(value):
    if value is None:
        return ""
    if value != 0 and abs(value) < 0.01:
        return f"{value:.2g}"
    return f"{value:.4g}" if abs(value) < 100 else f"{value:.1f}"


def limit(row):
    parts = ([f"at least {row['min']:g}"] if "min" in row else []) + ([f"at most {row['max']:g}"] if "max" in row else [])
    return ", ".join(parts)


def commit_of(run):
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=run, capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"{run} is not a clone: {done.stderr.strip()}")
    return done.stdout.strip()


def rows_of_project():
    project = tomllib.loads((ROOT / "signoff/lna.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff/lna.limits.toml").read_text())
    return {row["name"]: row for row in limits["spec"] + project.get("spec", [])}


def report(run, config):
    path = run / "build" / "signoff" / config / "report.json"
    if not path.exists():
        raise RunError(f"{path} is missing")
    return json.loads(path.read_text())


def list_table(title, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def model_parameters(folder):
    """The fitted parameters of every corner from the model bench's model.json files, as table rows."""
    fitted = {}
    for corner in CORNERS:
        path = folder / corner / "model.json"
        if not path.exists():
            raise RunError(f"{path} is missing")
        try:
            fitted[corner] = dict(json.loads(path.read_text())["parameters"])
        except (ValueError, KeyError, TypeError) as error:
            raise RunError(f"{path} holds no parameters: {error}") from None
    body = []
    for name, meaning, unit, scale in MODEL_PARAMETERS:
        missing = [corner for corner in CORNERS if name not in fitted[corner]]
        if missing:
            raise RunError(f"parameter {name} is missing at {', '.join(missing)}")
        body.append([f"{name} ({meaning})"] + [number(fitted[corner][name] * scale) for corner in CORNERS] + [unit])
    return body


def printed_value(log, name):
    """The one value that a bench's run log, or its post script's log beside it, prints as 'name = number'."""
    if not log.exists():
        raise RunError(f"{log} is missing")
    post = log.with_name("post.log")
    text = log.read_text() + ("\n" + post.read_text() if post.exists() else "")
    found = [line.split("=", 1)[1].strip() for line in text.splitlines()
             if line.split("=", 1)[0].strip() == name and "=" in line]
    if len(found) != 1:
        raise RunError(f"{log} prints {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise RunError(f"{log}: {name} = {found[0]} is not a number") from None


def printed_figures(folder):
    """Per-corner rows of the figures in PRINTED, from the run logs of each bench."""
    body = []
    for bench, name, parameter, unit in PRINTED:
        body.append([parameter] + [number(printed_value(folder / bench / corner / "run.log", name)) for corner in CORNERS] + [unit])
    return body


def parameters_page(run):
    commit = commit_of(run)
    rows = rows_of_project()
    values = read_values(run / "build" / "signoff" / "lna" / "spec" / "values.csv")
    verdict = report(run, "lna")["verdict"]

    body, corner_body, missing = [], [], []
    for name, parameter, conditions, view in PARAMETERS:
        row = rows.get(name)
        if row is None or name not in values:
            missing.append(name)
            continue
        low, typical, high, count = spread(values[name])
        body.append([parameter, conditions, number(low), number(typical), number(high), row.get("unit", ""), view, limit(row)])
        if count > 1 and " sample " not in next(iter(values[name])):
            corner_body.append([parameter] + [number(values[name].get(corner)) for corner in CORNERS] + [row.get("unit", ""), view, limit(row)])

    cells = []
    for cell in DRAWN:
        found = report(run, cell)
        area = found["figures"].get(f"{cell}.area_um2")
        wiring = found["figures"].get(f"{cell}.wiring_fF")
        if area is None:
            raise RunError(f"the report of {cell} has no area")
        cells.append([cell, f"{area:.1f}", number(wiring), found["verdict"]])

    lines = [
        "This page is generated by ``python3 -m benches.datasheet`` from the sign-off runs that .ci/run made "
        f"on a clean clone of commit {commit}. ``signoff run signoff/lna.toml`` ended {verdict}. "
        "Extracted figures simulate every analog cell from its extracted layout and the routed decoder's kit cells "
        "from the kit's layout, with the decoder's wire capacitance from the flow. The macro's own row (its gain) is "
        "simulated on the extracted macro in signoff/coexist_lna.toml. Model figures come from the Verilog-A model fitted in the same run. "
        "Min and Max are the extremes over the corners (or the samples), and Typ is the tt corner (or the mean of the samples).",
        "",
    ]
    lines += list_table("Key parameters", ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "View", "Limit"], body)
    lines += list_table("Parameters per corner", ["Parameter"] + CORNERS + ["Unit", "View", "Limit"], corner_body)
    lines += list_table("Supply current, wake-up, gain step and stress", ["Parameter"] + CORNERS + ["Unit"],
                        printed_figures(run / "build" / "signoff" / "lna" / "spec"))
    lines += list_table("Drawn cells", ["Cell", "Area (um2)", "Extracted wiring (fF)", "Verdict"], cells)
    model = run / "build" / "signoff" / "lna" / "spec" / "model"
    if model.exists():
        lines += list_table("Fitted model parameters", ["Parameter"] + CORNERS + ["Unit"], model_parameters(model))
    else:
        missing.append("model parameters")
    if missing:
        lines += ["The run gave no value for: " + ", ".join(missing) + ".", ""]
    return lines, missing, body


def markdown(commit, body):
    """The key parameters as Markdown, for the README."""
    lines = [f"Generated by `python3 -m benches.datasheet` from the CI run of commit {commit}.", "",
             "| parameter | conditions | min | typ | max | unit | view | limit |",
             "|---" * 8 + "|"]
    lines += ["| " + " | ".join(cells) + " |" for cells in body]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the clone in which .ci/run ran")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet_parameters.rst")
    parser.add_argument("--markdown", type=Path, help="also write the key parameters here as Markdown")
    arguments = parser.parse_args()
    try:
        lines, missing, body = parameters_page(arguments.run.resolve())
        if arguments.markdown:
            arguments.markdown.parent.mkdir(parents=True, exist_ok=True)
            arguments.markdown.write_text("\n".join(markdown(commit_of(arguments.run), body)) + "\n")
    except RunError as error:
        sys.exit(f"no parameters page: {error}")
    arguments.out.write_text("\n".join(lines) + "\n")
    print(f"{arguments.out} written" + (f", {len(missing)} rows without a value" if missing else ""))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
