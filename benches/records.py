import argparse
import csv
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import model
from measure import compression, figures, rawfile, rf

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "records"

CROSSINGS = [
    {"name": "ff_hot_low_vdd", "process": "ff", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ff_hot_high_vdd", "process": "ff", "vdd": 1.98, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ss_cold_high_vdd", "process": "ss", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
    {"name": "tt_passives_high", "process": "tt", "vdd": 1.8, "temp": 27, "res": "high", "cap": "high"},
    {"name": "tt_passives_low", "process": "tt", "vdd": 1.8, "temp": 27, "res": "low", "cap": "low"},
    {"name": "ff_cold_passives_high", "process": "ff", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ss_hot_passives_low", "process": "ss", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"},
    {"name": "sf", "process": "sf", "vdd": 1.8, "temp": 27},
    {"name": "fs", "process": "fs", "vdd": 1.8, "temp": 27},
]
CROSSING_BENCHES = ["ac", "noise", "supply", "testbus", "startup", "powerdown", "stability", "compression"]

# the brownout bench's sweep of dip depth and length, at the skewed corners on the low supply
DIP_CORNERS = [
    {"name": f"{process}_{name}", "process": process, "vdd": 1.62, "temp": temp, "res": "high", "cap": "high"}
    for process in ("sf", "fs") for name, temp in (("hot", 85), ("cold", -40))
]
DIP_PEAK_CEILING = 1.5

# testbus at 300 samples at tt and ss_cold, ac at 20 samples at tt
MISMATCH_ROWS = [
    ("atest_mismatch", "testbus.replica_error_pct", 300, ["tt", "ss_cold"]),
    ("gain_mismatch", "ac.gain_min_db", 20, ["tt"]),
    ("s11_mismatch", "ac.s11_max_db", 20, ["tt"]),
]


# one level of the compression bench held for 1.5 us at the corner of least headroom
SETTLING_CORNER = "ss_hot"
SETTLING_LEVELS = [-40, -32, -22, -19, -16]

# the fitted model alone: a wide sweep, two tones one 200 ns beat apart after 20 ns to settle,
# P1dB across the band and a compression curve at the band's centre
MODEL_SWEEP = (1e9, 5e9, 401)
TWO_TONE_HZ = (2.44e9, 2.445e9)
TWO_TONE_DBM = [-40, -36, -32, -28]
TWO_TONE_WINDOW = 200e-9
TWO_TONE_SETTLE = 20e-9
P1DB_HZ = [2.4e9, 2.42e9, 2.44e9, 2.46e9, 2.4835e9]
CURVE_DBM = list(range(-40, -9, 2))

# the model bench's figures, each with the row that holds it and the transistors' figure beside it
MODEL_FIGURES = [
    ("gain at 2.44 GHz", "gain_error_db", None, "core_gain_centre_db", None),
    ("least gain over the band", "gain_min_db", "model_gain_least", "core_gain_min_db", "gain"),
    ("greatest S11 over the band", "s11_max_db", "model_s11", "core_s11_max_db", "s11"),
    ("NF at 2.44 GHz", "nf_db", "model_nf", "core_nf_db", "nf"),
    ("input P1dB at 2.44 GHz", "p1db_dbm", "model_p1db", "core_p1db_dbm", "p1db"),
    ("least supply rejection", "rejection_min_db", "rejection", "core_rejection_min_db", "rejection"),
]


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


def simulate(config, benches, out, jobs, corner=None):
    command = ["signoff", "sim", str(config), *benches, "-j", str(jobs), "--out", str(out)]
    command += ["--corner", corner] if corner else []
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


SOURCES = ("cells", "benches", "layout", "measure", "model", "rtl", "flow", "signoff")


def revision(folders=SOURCES):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", *folders], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    named = ", ".join(folders[:-1]) + " or " + folders[-1] if len(folders) > 1 else folders[0]
    return commit + (f" with uncommitted changes to the {named}" if dirty else "")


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
    """Which cells the runs simulate from their extracted layouts, from the kit's layout and from their schematics.

    signoff labels a figure schematic while any listed cell has no layout, so the label alone
    does not tell an extracted core from a schematic one.
    """
    drawn = [cell["name"] for cell in project.get("cell", []) if cell.get("layout")]
    kit = [cell["name"] for cell in project.get("cell", []) if not cell.get("layout") and cell.get("parasitics") == "c"]
    plain = [cell for cell in project["library"]["cells"] if cell not in drawn + kit]
    if not drawn and not kit:
        return "Every cell was simulated from its schematic."
    parts = []
    if drawn:
        parts.append(f"{words(drawn)} " + ("was simulated from its extracted layout" if len(drawn) == 1
                                           else "were simulated from their extracted layouts"))
    if kit:
        parts.append(f"the routed decoder's kit cells ({words(kit)}) from the kit's layout")
    if plain:
        parts.append(f"{words(plain)} from " + ("its schematic" if len(plain) == 1 else "their schematics"))
    text = parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + ", and " + parts[-1]
    if text.startswith("the "):
        text = "The" + text[3:]
    return text + ", which signoff's own tables mark as schematic."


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
        "This page is generated by ``make crossings`` (benches/records.py). "
        f"It holds every figure of ``{' '.join(command[:3])} {' '.join(CROSSING_BENCHES)}`` at the {len(CROSSINGS)} crossings below, "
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
    dip_lines, dip_unmet, dip_done = dips(project, limits, jobs)
    lines += dip_lines
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(lines) + "\n")
    print(f"doc/crossings.rst: {unmet} unmet, {missing} without a value, {dip_unmet} dips unmet")
    return 1 if done.returncode not in (0, 1) or dip_done.returncode not in (0, 1) else 0


def dip_figures(log):
    """Peak ratio and recovery time of each dip that the brownout bench printed, by depth and length."""
    found = {}
    for match in re.finditer(r"^dip_(\d+)mv_(\d+)ns_(peak_ratio|recover_us) = (\S+)$", log, re.MULTILINE):
        depth, length, name, value = match.groups()
        found.setdefault((int(depth), int(length)), {})[name] = float(value)
    return found


def dips(project, limits, jobs):
    """The brownout bench at DIP_CORNERS, as a table of peak ratios for the crossings page."""
    config = BUILD / "dips.toml"
    write_configuration(config, project, limits, DIP_CORNERS, [])
    out = BUILD / "dips"
    command, done = simulate(config.relative_to(ROOT), ["brownout"], out, jobs)
    runs = {corner["name"]: dip_figures(read_log(out / "spec" / "brownout" / corner["name"] / "run.log"))
            for corner in DIP_CORNERS}
    shapes = sorted({shape for found in runs.values() for shape in found}, key=lambda shape: (-shape[0], shape[1]))
    lines = ["", "Supply dips", "-----------", "",
             f"``{' '.join(command[:3])} brownout`` dips VDD from 1.62 V with EN high and 0.1 us edges, at each depth and "
             "length below, and prints M1's greatest current against its settled value and the time from the dip's end "
             f"until the current stays within 5 %. A peak ratio over {DIP_PEAK_CEILING:g} is marked unmet.", "",
             ".. list-table:: Peak ratio and recovery (us) after a dip", "   :header-rows: 1", "",
             "   * - Dip"]
    lines += [f"     - {corner['name']}" for corner in DIP_CORNERS]
    unmet = 0
    for depth, length in shapes:
        lines.append(f"   * - to {depth / 1e3:g} V for {length / 1e3:g} us")
        for corner in DIP_CORNERS:
            entry = runs[corner["name"]].get((depth, length))
            if not entry or "peak_ratio" not in entry:
                unmet += 1
                lines.append("     - no value")
                continue
            mark = " (unmet)" if entry["peak_ratio"] > DIP_PEAK_CEILING else ""
            unmet += bool(mark)
            lines.append(f"     - {entry['peak_ratio']:.3f}{mark}, {entry.get('recover_us', float('nan')):.3g}")
    if not shapes:
        unmet += 1
        lines += ["   * - no dip was printed", *["     - no value"] * len(DIP_CORNERS)]
    return lines, unmet, done


def read_log(path):
    return path.read_text() if path.exists() else ""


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
        "This page is generated by ``make mismatch`` (benches/records.py). "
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
        "This page is generated by ``make settling`` (benches/records.py). "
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


def model_alone(run, parameters, settings, folder):
    """The fitted model alone in the harness: gain and S11 over a wide sweep, two tones, P1dB across the band and a curve."""
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(settings)}
    dut = model.fitted(parameters, header=run / "header.spice")
    source = "Vrf emf 0 dc 0 sin(0 {emf_peak} {fc})"
    transient = ".tran 3.2e-12 8.197e-9 0 3.2e-12"
    levels = "foreach dbm " + " ".join(str(level) for level in model.LEVELS_DBM)

    def run_deck(name, deck, changes):
        model.simulate(folder / name, dut, [deck], {deck: changes}, environment)
        return folder / name

    start, stop, points = MODEL_SWEEP
    swept = run_deck("sweep", "ac", [(".ac lin 35 2.4e9 2.4835e9", [f".ac lin {points} {start:g} {stop:g}"]),
                                     ("run", ["run", "write sweep.raw v(out) v(a) i(vrf)"])])
    plot = model.read(swept / "sweep.raw", "AC Analysis", ["frequency", "v(out)", "v(a)", "i(vrf)"])
    sweep = {"frequency_hz": np.real(plot["frequency"]), "gain_db": 20 * np.log10(np.abs(plot["v(out)"])),
             "s11_db": 20 * np.log10(np.abs(rf.reflection(plot["v(a)"] / -plot["i(vrf)"])))}

    # the second tone's source sits in series with the first, so v(emf) carries both
    first, second = TWO_TONE_HZ
    end = TWO_TONE_SETTLE + TWO_TONE_WINDOW
    tones = run_deck("two_tone", "compression", [
        (source, ["Vrf emf second dc 0 sin(0 {emf_peak} {fc})", f"Vsecond second 0 dc 0 sin(0 {{emf_peak}} {second:.6g})"]),
        (transient, [f".tran 3.2e-12 {end:.6g} {TWO_TONE_SETTLE - 1e-9:.6g} 3.2e-12"]),
        (levels, ["foreach dbm " + " ".join(str(level) for level in TWO_TONE_DBM)]),
    ])
    products = {"fundamental": [], "third": []}
    for index, level in enumerate(TWO_TONE_DBM):
        plot = model.read(tones / f"compression_{index}.raw", "Transient Analysis", ["time", "v(out)", "v(emf)"])

        def amplitude(vector, frequency):
            return compression.fundamental(plot["time"], plot[vector], frequency, round(TWO_TONE_WINDOW * frequency))

        for frequency in TWO_TONE_HZ:
            if abs(amplitude("v(emf)", frequency) / compression.available_dbm_to_emf(level) - 1) > 0.01:
                raise model.BenchError(f"two-tone level {level} dBm: the source tone at {frequency:.6g} Hz is wrong")
        products["fundamental"].append(np.mean(compression.power_dbm([amplitude("v(out)", first), amplitude("v(out)", second)])))
        products["third"].append(np.mean(compression.power_dbm([amplitude("v(out)", 2 * first - second),
                                                                amplitude("v(out)", 2 * second - first)])))
    intercept, rise, steep = compression.third_order_intercept(TWO_TONE_DBM, products["fundamental"], products["third"])

    across = {}
    for frequency in P1DB_HZ:
        step = 1 / (128 * frequency)
        levelled = run_deck(f"p1db_{frequency / 1e6:.1f}_mhz", "compression", [
            (source, [f"Vrf emf 0 dc 0 sin(0 {{emf_peak}} {frequency:.6g})"]),
            (transient, [f".tran {step:.6g} {20 / frequency:.6g} 0 {step:.6g}"]),
        ])
        peaks, _, _ = model.compression_levels(levelled, frequency)
        across[frequency] = model.p1db(peaks, "model")

    curve = run_deck("curve", "compression", [(levels, ["foreach dbm " + " ".join(str(level) for level in CURVE_DBM)])])
    peaks, _, _ = model.compression_levels(curve, model.FREQUENCY, CURVE_DBM)
    return {"sweep": sweep, "iip3_dbm": intercept, "fundamental_slope": rise, "third_slope": steep,
            "products": products, "p1db_dbm": across, "curve_dbm": compression.power_dbm(peaks)}


def write_curves(folder, corner, alone):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{corner}_gain.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "gain_db", "s11_db"])
        for row in zip(*(alone["sweep"][key] for key in ("frequency_hz", "gain_db", "s11_db"))):
            writer.writerow([f"{row[0]:.6g}", f"{row[1]:.5f}", f"{row[2]:.5f}"])
    with open(folder / f"{corner}_compression.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["input_dbm", "output_dbm"])
        for level, output in zip(CURVE_DBM, alone["curve_dbm"]):
            writer.writerow([level, f"{output:.5f}"])


def cpu_seconds(log):
    match = re.search(r"^note: ([\d.]+) s of CPU", log, re.MULTILINE)
    return float(match.group(1)) if match else None


def list_table(title, header, body):
    lines = ["", f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines


def marked(value, row, digits=4):
    if value is None:
        return "no value"
    text = f"{value:.{digits}g}"
    return text if row is None or meets(row, value) else text + " (unmet)"


def model_records(jobs):
    project, limits, rows = configuration()
    corners = [corner["name"] for corner in limits["corner"]]
    out = BUILD / "model"
    config = Path("signoff/lna.toml")
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        runs = dict(zip(corners, pool.map(lambda corner: simulate(config, ["model"], out / corner, 1, corner), corners)))

    fits, records, problems = {}, {}, []
    for corner in corners:
        command, done = runs[corner]
        run = out / corner / "spec" / "model" / corner
        if not (run / "model.json").exists():
            problems += failures(done.stdout, corner) or [f"model {corner}: the bench left no model.json; see {out / corner / 'sim.log'}"]
            continue
        fits[corner] = json.loads((run / "model.json").read_text())
        fits[corner]["cpu_s"] = cpu_seconds((run / "command.log").read_text())
        try:
            records[corner] = model_alone(run, fits[corner]["parameters"], out / corner / "spice", out / corner / "alone")
        except (model.BenchError, compression.CompressionError, rawfile.RawFileError, OSError) as error:
            problems.append(f"model alone {corner}: {error}")
            continue
        write_curves(out / "curves", corner, records[corner])

    lines = [
        "Model records",
        "=============",
        "",
        "This page is generated by ``make model-records`` (benches/records.py). "
        f"It holds ``signoff sim signoff/lna.toml model --corner CORNER`` at each corner, run on commit "
        f"{revision()}, outside CI, followed by runs of the fitted "
        f"model alone in the same harness. {netlists(project)} The model bench fits model/lna.va to the transistors "
        "at its own corner and then runs the fitted model through the ac, noise, compression and supply decks. "
        "Figures marked model are the fitted model's, and figures marked extracted are the transistors' in the same "
        "run. A figure outside the specification's limit is marked unmet.",
        "",
        "Model against the transistors",
        "-----------------------------",
        "",
        "The gain error at 2.44 GHz is the model's gain less the transistors' and is held within 1 dB. Every other "
        "model figure is held to the specification's limit of the same quantity.",
    ]
    header = ["Figure", "Limit"] + [f"{corner} {kind}" for corner in corners for kind in ("model", "extracted")]
    body = []
    for title, figure, row_name, core_figure, core_row in MODEL_FIGURES:
        row = rows.get(row_name) if row_name else None
        cells = []
        for corner in corners:
            found = fits.get(corner, {}).get("figures", {})
            value = found.get(figure)
            if figure == "gain_error_db" and value is not None:
                value = found["core_gain_centre_db"] + value
            cells += [marked(value, row), marked(found.get(core_figure), rows.get(core_row) if core_row else None)]
        body.append([title + (" (dB)" if "dbm" not in figure else " (dBm)"), limit_text(row) if row else ""] + cells)
    error_row = rows["model_gain"]
    body.append(["gain error, model less extracted (dB)", limit_text(error_row)]
                + [cell for corner in corners for cell in (marked(fits.get(corner, {}).get("figures", {}).get("gain_error_db"),
                                                                  error_row, 3), "")])
    lines += list_table("Model bench", header, body)

    lines += ["", "Fitted parameters", "-----------------", "",
              "The parameters are those of model/lna.va, printed by the model bench at each corner."]
    body = []
    for name, (_, scale, unit) in model.PARAMETERS.items():
        values = [f"{scale * fits[corner]['parameters'][name]:.5g}" if corner in fits else "no value" for corner in corners]
        body.append([f"{name} ({unit})"] + values)
    lines += list_table("Parameters", ["Parameter"] + corners, body)

    lines += ["", "Compression at 2.44 GHz", "-----------------------", "",
              "Output power is the peak of the fundamental at OUT, the mixer gate, expressed as power into 50 ohm "
              "(10 log10(v\\ :sup:`2` / (2 x 50 ohm) / 1 mW)). The transistors' and the model's figures are the "
              "eight levels of the compression deck, and build/records/model/curves/CORNER_compression.csv holds "
              "the model's curve from -40 to -10 dBm in the same reference."]
    body = []
    for index, level in enumerate(model.LEVELS_DBM):
        cells = []
        for corner in corners:
            levels = fits.get(corner, {}).get("compression")
            cells += [f"{compression.power_dbm(levels[key][index]):.3f}" if levels else "no value"
                      for key in ("model_peak_v", "core_peak_v")]
        body.append([str(level)] + cells)
    lines += list_table("Output power (dBm)", ["Input (dBm)"] + header[2:], body)

    lines += ["", "Model alone", "-----------", "",
              "These figures come from the fitted model alone, with no transistor run beside them. Its input and "
              "output are fitted over 2.4 to 2.4835 GHz, so gain and S11 away from the band are the model's own "
              "extrapolation. The two tones sit at 2.44 and 2.445 GHz, each at "
              f"{words([str(level) for level in TWO_TONE_DBM])} dBm in turn, and the intercept is extrapolated "
              "from lines of slope 1 and 3 through the mean of the two fundamentals and of the two third-order "
              "products, analysed over one 200 ns beat after 20 ns. P1dB across the band "
              "takes the compression deck's eight levels at each frequency. The curves are in "
              "build/records/model/curves/CORNER_gain.csv."]
    body = []

    def per_corner(text):
        return [text(records[corner]) if corner in records else "no value" for corner in corners]

    def at_frequency(alone, frequency):
        return np.interp(frequency, alone["sweep"]["frequency_hz"], alone["sweep"]["gain_db"])

    def peak(alone):
        index = int(np.argmax(alone["sweep"]["gain_db"]))
        return f"{alone['sweep']['gain_db'][index]:.2f} at {alone['sweep']['frequency_hz'][index] / 1e9:.2f} GHz"

    def matched(alone):
        inside = alone["sweep"]["frequency_hz"][alone["sweep"]["s11_db"] <= rows["s11"]["max"]]
        return f"{inside[0] / 1e9:.2f} to {inside[-1] / 1e9:.2f} GHz" if inside.size else "nowhere"

    body.append(["gain at 1 GHz (dB)"] + per_corner(lambda alone: f"{at_frequency(alone, 1e9):.2f}"))
    body.append(["greatest gain (dB)"] + per_corner(peak))
    body.append(["gain at 5 GHz (dB)"] + per_corner(lambda alone: f"{at_frequency(alone, 5e9):.2f}"))
    body.append([f"S11 at most {rows['s11']['max']:g} dB"] + per_corner(matched))
    body.append(["two-tone IIP3 (dBm)"] + per_corner(lambda alone: f"{alone['iip3_dbm']:.2f}"))
    body.append(["slopes of fundamental and third-order product"]
                + per_corner(lambda alone: f"{alone['fundamental_slope']:.3f} and {alone['third_slope']:.3f}"))
    for frequency in P1DB_HZ:
        body.append([f"P1dB at {frequency / 1e9:g} GHz (dBm)"]
                    + per_corner(lambda alone: marked(alone["p1db_dbm"][frequency], rows["p1db"])))
    lines += list_table("Fitted model alone", ["Figure"] + corners, body)

    cpu = [f"{fits[corner]['cpu_s']:.1f} s at {corner}" if corner in fits and fits[corner]["cpu_s"] is not None
           else f"no count at {corner}" for corner in corners]
    lines += ["", f"The model bench counted its own CPU time in simulations and fits: {words(cpu)}."]
    unmet = sum(line.endswith("(unmet)") for line in lines)
    lines += ["", f"{unmet} figures are outside their limits and {len(corners) - len(records)} corners gave no record."]
    if problems:
        lines += ["", "The runs that gave no record printed:", ""] + [f"- ``{line.strip()}``" for line in problems]
    (ROOT / "doc" / "model_records.rst").write_text("\n".join(lines) + "\n")
    print(f"doc/model_records.rst: {unmet} unmet, {len(corners) - len(records)} corners without a record")
    return 1 if problems or any(done.returncode not in (0, 1) for _, done in runs.values()) else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["crossings", "mismatch", "settling", "model"])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()
    records = {"crossings": crossings, "mismatch": mismatch, "settling": settling, "model": model_records}
    sys.exit(records[arguments.record](arguments.jobs))


if __name__ == "__main__":
    main()
