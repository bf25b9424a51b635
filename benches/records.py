import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure import compression, figures

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "records"

CROSSINGS = [
    {"name": "ff_hot_low_vdd", "process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ss_cold_high_vdd", "process": "ss", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
    {"name": "tt_passives_high", "process": "tt", "vdd": 1.8, "temp": 27, "res": "high", "cap": "high"},
    {"name": "tt_passives_low", "process": "tt", "vdd": 1.8, "temp": 27, "res": "low", "cap": "low"},
    {"name": "ff_cold_passives_high", "process": "ff", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ss_hot_passives_low", "process": "ss", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"},
    {"name": "sf", "process": "sf", "vdd": 1.8, "temp": 27},
    {"name": "fs", "process": "fs", "vdd": 1.8, "temp": 27},
]
CROSSING_BENCHES = ["ac", "noise", "supply", "testbus", "startup", "stability", "compression"]

# testbus at 300 samples at tt and ss_cold, ac at 20 samples at tt
MISMATCH_ROWS = [
    ("atest_mismatch", "testbus.replica_error_pct", 300, ["tt", "ss_cold"]),
    ("gain_mismatch", "ac.gain_min_db", 20, ["tt"]),
    ("s11_mismatch", "ac.s11_max_db", 20, ["tt"]),
]


# one level of the compression bench held for 1.5 us at the corner of least headroom
SETTLING_CORNER = "ss_hot"
SETTLING_LEVELS = [-40, -32, -22, -19, -16]


def configuration():
    """The project's library, spice settings and benches, with every row it holds and its limits."""
    project = tomllib.loads((ROOT / "signoff/lna.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff/lna.limits.toml").read_text())
    rows = {row["name"]: row for row in limits["spec"] + project.get("spec", [])}
    return project, limits, rows


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def table(name, entries):
    lines = []
    for entry in entries:
        lines.append(f"[[{name}]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in entry.items()]
        lines.append("")
    return lines


def write_configuration(path, project, limits, corners, rows):
    lines = [f'kind = "{limits["kind"]}"', f'kit = "{limits["kit"]}"', "", "[models]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in limits["models"].items()]
    for section in ("library", "spice"):
        lines += ["", f"[{section}]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in project.get(section, {}).items()]
    lines.append("")
    lines += table("cell", project.get("cell", [])) + table("corner", corners) + table("bench", project["bench"]) + table("spec", rows)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def plain_row(row, **changes):
    kept = {key: row[key] for key in ("name", "figure", "min", "max", "unit", "stretch") if key in row}
    return {**kept, **changes}


def simulate(config, benches, out, jobs):
    command = ["signoff", "sim", str(config), *benches, "-j", str(jobs), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "sim.log").parent.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(done.stdout + done.stderr)
    return command, done


def values(out):
    path = out / "spec" / "values.csv"
    if not path.exists():
        sys.exit(f"{path} is missing; see {out / 'sim.log'}")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def revision():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "layout"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return commit + (" with uncommitted changes to the cells, benches or layout" if dirty else "")


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def worst_sample(row, data):
    """The sample farthest from the middle of a two-sided limit, or nearest a one-sided one."""
    data = np.asarray(data, dtype=float)
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise ValueError("a sample is missing")
    if "min" in row and "max" in row:
        return float(data[np.argmax(np.abs(data - (row["min"] + row["max"]) / 2))])
    for sense in ("min", "max"):
        if sense in row:
            return figures.worst(data, sense)
    raise ValueError(f"row {row.get('name')} has no limit")


def limit_text(row):
    parts = ([f"at least {row['min']:g}"] if "min" in row else []) + ([f"at most {row['max']:g}"] if "max" in row else [])
    return ", ".join(parts)


def netlists(project):
    """Which cells the runs simulate from their extracted layouts and which from their schematics.

    signoff labels a figure schematic while any listed cell has no layout, so the label alone
    does not tell an extracted core from a schematic one.
    """
    drawn = [cell["name"] for cell in project.get("cell", []) if cell.get("layout")]
    plain = [cell for cell in project["library"]["cells"] if cell not in drawn]
    if not drawn:
        return "Every cell was simulated from its schematic."
    extracted = "was simulated from its extracted layout" if len(drawn) == 1 else "were simulated from their extracted layouts"
    return (f"{words(drawn)} {extracted}, and {words(plain)} from their schematics, "
            "which signoff's own tables mark as schematic.")


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def failures(log, corner):
    """What the run printed about a corner in place of its figures."""
    found = []
    for line in log.splitlines():
        bench, _, rest = line.partition(f" {corner}: ")
        if rest and " " not in bench and not re.match(r"\w+=\S", rest):
            found.append(line)
    return found


def crossings(jobs):
    project, limits, rows = configuration()
    benches = set(CROSSING_BENCHES)
    chosen = [plain_row(row) for row in rows.values() if row["figure"].split(".")[0] in benches and "samples" not in row]
    config = BUILD / "crossings.toml"
    write_configuration(config, project, limits, CROSSINGS, chosen)
    out = BUILD / "crossings"
    command, done = simulate(config.relative_to(ROOT), CROSSING_BENCHES, out, jobs)
    found = {(entry["row"], entry["where"]): entry for entry in values(out)}

    lines = [
        "Crossings",
        "=========",
        "",
        "This page is generated by ``make crossings`` (benches/records.py) and is not edited by hand. "
        f"It holds every figure of ``{' '.join(command[:3])} {' '.join(CROSSING_BENCHES)}`` at the eight crossings below, "
        f"run on commit {revision()}, outside CI. {netlists(project)} "
        "A figure outside the specification's limit is marked unmet.",
        "",
        ".. list-table:: Crossings",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process",
        "     - VDD (V)",
        "     - Temperature (C)",
        "     - Resistors and capacitors",
    ]
    for corner in CROSSINGS:
        lines += [f"   * - {corner['name']}", f"     - {corner['process']}", f"     - {corner['vdd']}",
                  f"     - {corner['temp']}", f"     - {corner.get('res', 'typical')}"]
    lines += ["", ".. list-table:: Figures", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner['name']}" for corner in CROSSINGS]
    unmet, missing = 0, 0
    for row in chosen:
        lines += [f"   * - {row['name']} ({row.get('unit', '')})".replace(" ()", ""), f"     - {limit_text(row)}"]
        for corner in CROSSINGS:
            entry = found.get((row["name"], corner["name"]))
            if entry is None:
                missing += 1
                lines.append("     - no value")
                continue
            value = float(entry["value"])
            marks = []
            if not meets(row, value):
                marks.append("unmet")
                unmet += 1
            if row.get("stretch"):
                marks.append("stretch")
            lines.append(f"     - {value:.4g}" + (f" ({', '.join(marks)})" if marks else ""))
    lines += ["", f"{unmet} figures are outside their limits and {missing} runs gave no value."]
    problems = [line for corner in CROSSINGS for line in failures(done.stdout, corner["name"])]
    if problems:
        lines += ["", "The runs that gave no value printed:", ""] + [f"- ``{line.strip()}``" for line in problems]
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(lines) + "\n")
    print(f"doc/crossings.rst: {unmet} unmet, {missing} without a value")
    return 1 if done.returncode not in (0, 1) else 0


def mismatch(jobs):
    project, limits, rows = configuration()
    corners = {corner["name"]: corner for corner in limits["corner"]}
    chosen = []
    for name, figure, samples, at in MISMATCH_ROWS:
        source = next(row for row in rows.values() if row["figure"] == figure)
        chosen.append(plain_row(source, name=name, samples=samples, corners=at, reason="mismatch record"))
    used = sorted({corner for *_, at in MISMATCH_ROWS for corner in at}, key=list(corners).index)
    config = BUILD / "mismatch.toml"
    write_configuration(config, project, limits, [corners[name] for name in used], chosen)
    out = BUILD / "mismatch"
    benches = sorted({figure.split(".")[0] for _, figure, *_ in MISMATCH_ROWS})
    command, done = simulate(config.relative_to(ROOT), benches, out, jobs)
    entries = values(out)

    lines = [
        "Mismatch",
        "========",
        "",
        "This page is generated by ``make mismatch`` (benches/records.py) and is not edited by hand. "
        f"It holds the statistics of ``{' '.join(command[:3])} {' '.join(benches)}`` with the sign-off command's fixed seeds, "
        f"run on commit {revision()}, outside CI. {netlists(project)} "
        "The worst sample is the one farthest from the middle of its limits, or nearest a one-sided limit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Corner",
        "     - Samples",
        "     - Mean",
        "     - Sigma",
        "     - Worst",
        "     - Limit",
    ]
    for name, figure, samples, at in MISMATCH_ROWS:
        row = next(row for row in chosen if row["name"] == name)
        for corner in at:
            picked = [entry for entry in entries if entry["row"] == name and entry["where"].startswith(f"{corner} sample ")]
            data = np.array([float(entry["value"]) for entry in picked])
            if data.size == 0:
                lines += [f"   * - {figure}", f"     - {corner}", "     - 0", "     - no value", "     -", "     -",
                          f"     - {limit_text(row)}"]
                continue
            worst = worst_sample(row, data)
            mark = "" if meets(row, worst) else " (unmet)"
            lines += [f"   * - {figure} ({row.get('unit', '')})", f"     - {corner}", f"     - {data.size} of {samples}",
                      f"     - {np.mean(data):.4g}", f"     - {np.std(data, ddof=1):.4g}", f"     - {worst:.4g}{mark}",
                      f"     - {limit_text(row)}"]
    (ROOT / "doc" / "mismatch.rst").write_text("\n".join(lines) + "\n")
    print("doc/mismatch.rst written")
    return 1 if done.returncode not in (0, 1) else 0


def settling(jobs):
    project, limits, rows = configuration()
    corner = next(corner for corner in limits["corner"] if corner["name"] == SETTLING_CORNER)
    levels = {"level_dbm": SETTLING_LEVELS}
    chosen = [
        plain_row(rows["p1db"]),
        {"name": "gain_early", "figure": "compression_settled.gain_early_db", "unit": "dB", "stretch": True, "at": levels},
        {"name": "gain_settled", "figure": "compression_settled.gain_settled_db", "unit": "dB", "stretch": True, "at": levels},
    ]
    config = BUILD / "settling.toml"
    write_configuration(config, project, limits, [corner], chosen)
    out = BUILD / "settling"
    command, done = simulate(config.relative_to(ROOT), ["compression", "compression_settled"], out, jobs)
    entries = values(out)

    def gains(name):
        found = {}
        for entry in entries:
            match = re.search(r"level_dbm=(-?[\d.]+)", entry["where"])
            if entry["row"] == name and match:
                found[float(match.group(1))] = float(entry["value"])
        if sorted(found) != sorted(SETTLING_LEVELS):
            sys.exit(f"{name}: levels {sorted(found)} found, {SETTLING_LEVELS} expected; see {out / 'sim.log'}")
        return np.array([found[level] for level in SETTLING_LEVELS])

    def p1db(gain_db):
        power = np.array(SETTLING_LEVELS, dtype=float)
        return compression.input_p1db(power, 10 ** (gain_db / 20) * np.sqrt(10 ** (power / 10)))

    early, settled = gains("gain_early"), gains("gain_settled")
    bench = [entry for entry in entries if entry["row"] == "p1db"]
    if len(bench) != 1:
        sys.exit(f"the compression bench gave no P1dB; see {out / 'sim.log'}")
    lines = [
        "Compression settling",
        "====================",
        "",
        "This page is generated by ``make settling`` (benches/records.py) and is not edited by hand. "
        f"It holds ``{' '.join(command[:3])} compression compression_settled`` at {SETTLING_CORNER}, run on commit {revision()}, "
        f"outside CI. {netlists(project)} The compression bench analyses periods 10 to 20 of each level, while the "
        "bias networks around the core settle over about 0.3 us. The settling bench holds each level for 1.5 us and compares "
        "the same early window with the last 10 periods.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Level (dBm)",
        "     - Gain, periods 10 to 20 (dB)",
        "     - Gain after 1.5 us (dB)",
        "     - Change (dB)",
    ]
    for level, first, last in zip(SETTLING_LEVELS, early, settled):
        lines += [f"   * - {level}", f"     - {first:.3f}", f"     - {last:.3f}", f"     - {last - first:+.3f}"]
    ci, from_early, from_settled = float(bench[0]["value"]), p1db(early), p1db(settled)
    verdict = "reads high" if ci > from_settled else "does not read high"
    lines += [
        "",
        f"The compression bench gives an input P1dB of {ci:.2f} dBm. The five levels of the settling bench give "
        f"{from_early:.2f} dBm from the early window and {from_settled:.2f} dBm settled, so the bench's figure {verdict} "
        f"by {abs(ci - from_settled):.2f} dB against the settled one, and the settled figure lies "
        f"{from_settled - rows['p1db']['min']:.2f} dB above the specification's limit of {rows['p1db']['min']:g} dBm.",
    ]
    (ROOT / "doc" / "settling.rst").write_text("\n".join(lines) + "\n")
    print(f"doc/settling.rst: bench {ci:.2f} dBm, settled {from_settled:.2f} dBm")
    return 1 if done.returncode not in (0, 1) else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["crossings", "mismatch", "settling"])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()
    sys.exit({"crossings": crossings, "mismatch": mismatch, "settling": settling}[arguments.record](arguments.jobs))


if __name__ == "__main__":
    main()
