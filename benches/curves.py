import argparse
import csv
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from benches import compression_post, records
from measure import compression, rawfile

ROOT = records.ROOT
OUT = ROOT / "build" / "curves"
DOC = ROOT / "doc"
MISMATCH = ROOT / "build" / "records" / "mismatch"

os.environ.setdefault("MPLCONFIGDIR", str(ROOT / "build" / "matplotlib"))
import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
STARTUP_CORNERS = ["tt", "ss_cold"]
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:green", "ff_cold": "tab:orange"}
BAND_HZ = (2.4e9, 2.4835e9)

# supply ramp and forced zero-current hold of the startup bench
RAMP_END = 1e-6
HOLD = (12e-6, 15e-6)


class CurveError(RuntimeError):
    pass


def keep(line):
    return line, [line]


def after(line, *added):
    return line, [line, *added]


# Each edit names a whole line of the bench deck, which must occur exactly once, so a
# changed bench stops the curves rather than plotting something else.
# A noise sweep of more than one point ends on its integrated plot, so the noise deck steps
# back to the spectrum before it computes the noise figure.
DECKS = {
    "curve_ac": ("ac.sp", [
        (".ac lin 35 2.4e9 2.4835e9", [".ac lin 321 1e9 5e9"]),
        after("let s11 = db((zin-50)/(zin+50))", "write curve_ac.raw gain s11"),
        ("meas ac gain_min_db min gain", ["meas ac gain_2g44_db find gain at=2.44e9"]),
        ("meas ac s11_max_db max s11", ["meas ac s11_2g44_db find s11 at=2.44e9"]),
    ]),
    "curve_noise": ("noise.sp", [
        keep("noise v(pad) vpad lin 1 2.44e9 2.44e9"),
        ("noise v(out) vrf lin 1 2.44e9 2.44e9", ["noise v(out) vrf lin 51 2.2e9 2.7e9", "setplot previous"]),
        ('echo "nf_db = $&nf"', ["write curve_noise.raw nf"]),
    ]),
    "curve_supply": ("supply.sp", [
        keep(".ac dec 40 1e8 2.5e9"),
        after("let rejection = -db(v(out)/v(source))", "write curve_supply.raw rejection"),
    ]),
    "curve_startup": ("startup.sp", [
        keep(".param ramp = 1u"),
        keep("Vhold hold 0 pwl(0 0 12u 0 12.01u 1 15u 1 15.01u 0)"),
        keep(".tran 5n 45u 0 5n"),
        after("let settled = 0", "write curve_startup.raw drop i(vsupply)"),
    ]),
}


def derive(text, edits, source, target):
    """The deck with its edits made and its relative includes pointed back at the source's folder."""
    lines = text.splitlines()
    for old, new in edits:
        found = [index for index, line in enumerate(lines) if line.strip() == old]
        if len(found) != 1:
            raise CurveError(f"{source.name}: {len(found)} lines read {old!r}, one expected")
        index = found[0]
        indent = lines[index][:len(lines[index]) - len(lines[index].lstrip())]
        lines[index:index + 1] = [indent + line for line in new]
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            lines[index] = f".include {os.path.relpath(source.parent / words[1], target.parent)}"
    return "\n".join(lines) + "\n"


def output_dbm(peak):
    """Peak of the fundamental at OUT, expressed as power into 50 ohm."""
    return 10 * np.log10(np.asarray(peak, dtype=float) ** 2 / (2 * 50) / 1e-3)


def read_table(path, columns):
    """Columns of a CSV file with exactly the given header, rising in the first column."""
    path = Path(path)
    if not path.exists():
        raise CurveError(f"{path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]] != columns:
        raise CurveError(f"{path}: header must be {','.join(columns)}")
    data = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise CurveError(f"{path}: line {number} has {len(row)} fields, {len(columns)} expected")
        try:
            data.append([float(field) for field in row])
        except ValueError:
            raise CurveError(f"{path}: line {number} is not numeric") from None
    data = np.array(data, dtype=float).reshape(-1, len(columns))
    if len(data) < 2:
        raise CurveError(f"{path}: fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CurveError(f"{path}: {columns[0]} must rise")
    return {name: data[:, index] for index, name in enumerate(columns)}


def model_curves(folder):
    folder = Path(folder)
    return {corner: {
        "gain": read_table(folder / f"{corner}_gain.csv", ["frequency_hz", "gain_db", "s11_db"]),
        "compression": read_table(folder / f"{corner}_compression.csv", ["input_dbm", "output_dbm"]),
    } for corner in CORNERS}


def replica_errors(path, corners, samples):
    """Replica errors in percent of each corner's mismatch samples."""
    path = Path(path)
    if not path.exists():
        raise CurveError(f"{path} is missing; run make mismatch")
    found = {corner: {} for corner in corners}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry.get("row") != "atest_mismatch":
                continue
            match = re.fullmatch(r"(\w+) sample (\d+)", entry.get("where") or "")
            if not match:
                raise CurveError(f"{path}: unreadable place {entry.get('where')!r}")
            corner, sample = match.group(1), int(match.group(2))
            if corner not in found:
                continue
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise CurveError(f"{path}: unreadable value {entry.get('value')!r} at {entry['where']}") from None
            if not np.isfinite(value) or sample in found[corner]:
                raise CurveError(f"{path}: {entry['where']} is not finite or is repeated")
            found[corner][sample] = value
    for corner, values in found.items():
        if sorted(values) != list(range(1, samples + 1)):
            raise CurveError(f"{path}: {len(values)} atest_mismatch samples at {corner}, {samples} expected; run make mismatch")
    return {corner: np.array([values[index] for index in sorted(values)]) for corner, values in found.items()}


def view(cells_text):
    """Cells of a run's netlist that came from an extracted layout, and those that came from a schematic."""
    extracted, schematic = [], []
    for line in cells_text.splitlines():
        match = re.fullmatch(r"\* (\w+)(, extracted by Magic)?", line.strip())
        if match:
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise CurveError("the run's cell netlist names no cell")
    return tuple(extracted), tuple(schematic)


KIT_CELL = "sky130_fd_sc_hd__"


def grouped(extracted):
    """Drawn cells by name, and the routed decoder's kit cells as one group."""
    own = [name for name in extracted if not name.startswith(KIT_CELL)]
    return own + (["the decoder's kit cells"] if len(own) < len(extracted) else [])


def view_sentence(extracted, schematic):
    extracted = grouped(extracted)
    if not extracted:
        return "Every cell was simulated from its schematic."
    if not schematic:
        return "Every cell was simulated from its extracted layout."
    one = len(extracted) == 1
    layouts = "was simulated from its extracted layout" if one else "were simulated from their extracted layouts"
    schematics = "its schematic" if len(schematic) == 1 else "their schematics"
    return f"{records.words(list(extracted))} {layouts}, and {records.words(list(schematic))} from {schematics}."


def view_note(extracted, schematic):
    extracted = grouped(extracted)
    if not extracted:
        return "schematic"
    return f"{', '.join(extracted)} extracted" + (", other cells schematic" if schematic else "")


def printed(log):
    """Figures that the runs printed, by bench and corner."""
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) (\w+): (\w+=\S+(, \w+=\S+)*)", line.strip())
        if match:
            pairs = (pair.split("=") for pair in match.group(3).split(", "))
            found[(match.group(1), match.group(2))] = {name: float(value) for name, value in pairs}
    return found


def compression_curve(folder):
    levels = np.array(compression_post.LEVELS_DBM, dtype=float)
    peaks = []
    for index in range(len(levels)):
        plot = rawfile.last(folder / f"compression_{index}.raw", "Transient Analysis")
        peaks.append(compression.fundamental(plot["time"], plot["v(out)"], compression_post.FREQUENCY, compression_post.PERIODS))
    peaks = np.array(peaks)
    small_signal = compression.small_signal_gain(levels, peaks)
    p1db = compression.input_p1db(levels, peaks)
    return levels, output_dbm(peaks), small_signal, p1db


def small_signal_dbm(input_dbm, small_signal):
    return output_dbm(small_signal * np.sqrt(10 ** (np.asarray(input_dbm, dtype=float) / 10)))


# runs

def write_decks():
    folder = OUT / "decks"
    folder.mkdir(parents=True, exist_ok=True)
    benches = []
    for name, (deck, edits) in DECKS.items():
        source, target = ROOT / "benches" / deck, folder / f"{name}.sp"
        target.write_text(derive(source.read_text(), edits, source, target))
        benches.append({"name": name, "deck": str(target.relative_to(ROOT))})
    return benches


def simulate(jobs):
    project, limits, _ = records.configuration()
    benches = write_decks()
    benches += [bench for bench in project["bench"] if bench["name"] == "compression"]
    corners = {corner["name"]: corner for corner in limits["corner"]}
    runs = {"commit": records.revision(), "corners": {}}
    started = time.monotonic()
    for corner in CORNERS:
        names = [bench["name"] for bench in benches if bench["name"] != "curve_startup" or corner in STARTUP_CORNERS]
        config = OUT / f"{corner}.toml"
        records.write_configuration(config, {**project, "bench": benches}, limits, [corners[corner]], [])
        print(f"signoff sim {config.relative_to(ROOT)} at {corner}", flush=True)
        command, done = records.simulate(config.relative_to(ROOT), names, OUT / corner, jobs)
        problems = records.failures(done.stdout, corner)
        if done.returncode != 0 or problems:
            sys.exit(f"{corner}: signoff sim exited with {done.returncode}: {' '.join(problems)}; see {OUT / corner / 'sim.log'}")
        runs["corners"][corner] = {"command": " ".join(command), "benches": names}
    runs["seconds"] = round(time.monotonic() - started)
    (OUT / "runs.json").write_text(json.dumps(runs, indent=1) + "\n")
    return runs


def run_folder(bench, corner):
    return OUT / corner / "spec" / bench / corner


def ordered_view(cells, library, remedy):
    if not cells.exists():
        raise CurveError(f"{cells} is missing; run {remedy}")
    extracted, schematic = view(cells.read_text())
    return tuple(sorted(extracted, key=library.index)), tuple(sorted(schematic, key=library.index))


def run_view(benches, corners, library):
    """The view shared by every run of the benches, with its cells in library order."""
    views = {ordered_view(run_folder(bench, corner) / "cells.spice", library, "make curves")
             for bench in benches for corner in corners}
    if len(views) != 1:
        raise CurveError(f"the runs of {', '.join(benches)} simulated different netlists: {sorted(views)}")
    return views.pop()


def curve(bench, corner, analysis):
    return rawfile.last(run_folder(bench, corner) / f"{bench}.raw", analysis)


# figures

def figure(rows=1):
    shape, axes = pyplot.subplots(rows, 1, figsize=(6.4, 4), dpi=100, sharex=True, squeeze=False)
    return shape, axes[:, 0]


def footnote(shape, text):
    shape.text(0.01, 0.01, text, fontsize=6.5, color="0.3", ha="left", va="bottom", wrap=True)


def finish(shape, name):
    shape.tight_layout(rect=(0, 0.07, 1, 1))
    path = DOC / name
    shape.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(shape)
    return path


def limit_line(axis, value, span=None, label="limit"):
    if span is None:
        return axis.axhline(value, color="0.2", linestyle="--", linewidth=1, label=label)
    return axis.hlines(value, *span, color="0.2", linestyle="--", linewidth=1.5, label=label)


def gain_plot(rows, run_text, model, model_text):
    shape, (top, bottom) = figure(2)
    for corner in CORNERS:
        plot = curve("curve_ac", corner, "AC Analysis")
        frequency = np.real(plot["frequency"]) / 1e9
        top.plot(frequency, np.real(plot["gain"]), color=COLOURS[corner], linewidth=1.2, label=corner)
        bottom.plot(frequency, np.real(plot["s11"]), color=COLOURS[corner], linewidth=1.2, label=corner)
        if model:
            table = model[corner]["gain"]
            top.plot(table["frequency_hz"] / 1e9, table["gain_db"], color=COLOURS[corner], linestyle=":", linewidth=1.2,
                     label=f"model {corner}")
            bottom.plot(table["frequency_hz"] / 1e9, table["s11_db"], color=COLOURS[corner], linestyle=":", linewidth=1.2)
    band = (BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9)
    for axis in (top, bottom):
        axis.axvspan(*band, color="0.85", zorder=0)
        axis.grid(True, linewidth=0.3)
    limit_line(top, rows["gain"]["min"], band, f"limit {rows['gain']['min']:g} dB in band")
    s11_limit = limit_line(bottom, rows["s11"]["max"], band, f"limit {rows['s11']['max']:g} dB in band")
    top.set_ylabel("Gain (dB)")
    bottom.set_ylabel("S11 (dB)")
    bottom.set_xlabel("Frequency (GHz)")
    bottom.set_xlim(1, 5)
    top.legend(fontsize=6.5, ncol=2 if model else 1, loc="upper right")
    bottom.legend(fontsize=6.5, loc="lower right", handles=[s11_limit])
    footnote(shape, run_text + model_text)
    return finish(shape, "curve_gain.png")


def noise_plot(rows, run_text):
    shape, (axis,) = figure()
    for corner in CORNERS:
        plot = curve("curve_noise", corner, "Noise Spectral Density Curves")
        axis.plot(np.real(plot["frequency"]) / 1e9, np.real(plot["nf"]), color=COLOURS[corner], linewidth=1.2, label=corner)
    limit_line(axis, rows["nf"]["max"], label=f"limit {rows['nf']['max']:g} dB at 2.44 GHz")
    axis.axvline(2.44, color="0.5", linestyle=":", linewidth=1)
    axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.85", zorder=0)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.set_ylim(0, None)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6.5, loc="lower right")
    footnote(shape, run_text + " Source at 290 K.")
    return finish(shape, "curve_nf.png")


def compression_plot(rows, run_text, model, model_text, log):
    shape, (axis,) = figure()
    for corner in CORNERS:
        levels, output, small_signal, p1db = compression_curve(run_folder("compression", corner))
        bench = log.get(("compression", corner), {}).get("p1db_dbm")
        if p1db is None or bench is None or abs(bench - p1db) > 0.01:
            raise CurveError(f"{corner}: P1dB {p1db} from the raw files, {bench} printed by the bench")
        line = np.array([levels[0], levels[-1]])
        colour = COLOURS[corner]
        axis.plot(levels, output, color=colour, marker="o", markersize=3, linewidth=1.2, label=f"{corner}, P1dB {p1db:.1f} dBm")
        axis.plot(line, small_signal_dbm(line, small_signal), color=colour, linestyle="--", linewidth=0.7)
        axis.plot([p1db], small_signal_dbm(p1db, small_signal) - 1, color=colour, marker="D", markersize=6, fillstyle="none")
        if model:
            table = model[corner]["compression"]
            axis.plot(table["input_dbm"], table["output_dbm"], color=colour, linestyle=":", marker="x", markersize=3,
                      linewidth=1.2, label=f"model {corner}")
    axis.axvline(rows["p1db"]["min"], color="0.2", linestyle="--", linewidth=1, label=f"P1dB limit {rows['p1db']['min']:g} dBm")
    axis.set_xlabel("Available input power (dBm)")
    axis.set_ylabel("Fundamental at OUT (dBm into 50 ohm)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6.5, loc="upper left", ncol=2 if model else 1)
    footnote(shape, run_text + " Dashed: small-signal gain. Diamonds: 1 dB compression." + model_text)
    return finish(shape, "curve_compression.png")


def supply_plot(rows, run_text):
    shape, (axis,) = figure()
    for corner in CORNERS:
        plot = curve("curve_supply", corner, "AC Analysis")
        axis.semilogx(np.real(plot["frequency"]), np.real(plot["rejection"]), color=COLOURS[corner], linewidth=1.2, label=corner)
    limit_line(axis, rows["rejection"]["min"], (1e8, 2.5e9), f"limit {rows['rejection']['min']:g} dB")
    axis.set_xlim(1e8, 2.5e9)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Supply rejection at OUT (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6.5, loc="lower right")
    footnote(shape, run_text)
    return finish(shape, "curve_supply.png")


def startup_plot(rows, run_text, vdd):
    shape, (top, bottom) = figure(2)
    for corner in STARTUP_CORNERS:
        plot = curve("curve_startup", corner, "Transient Analysis")
        microseconds = plot["time"] * 1e6
        top.plot(microseconds, -1e3 * plot["i(vsupply)"], color=COLOURS[corner], linewidth=1, label=corner)
        bottom.plot(microseconds, plot["drop"], color=COLOURS[corner], linewidth=1, label=corner)
    ramp, restart = RAMP_END * 1e6 + rows["startup"]["max"], HOLD[1] * 1e6 + rows["startup_zero"]["max"]
    for axis in (top, bottom):
        axis.axvspan(0, RAMP_END * 1e6, color="0.9", zorder=0)
        axis.axvspan(HOLD[0] * 1e6, HOLD[1] * 1e6, color="0.85", zorder=0)
        axis.axvline(ramp, color="0.2", linestyle="--", linewidth=1)
        axis.axvline(restart, color="0.2", linestyle="--", linewidth=1)
        axis.grid(True, linewidth=0.3)
    # the power row holds at tt once settled, so its current is drawn over the settled spans only
    settled = rows["power"]["max"] / vdd["tt"]
    label = f"power limit {rows['power']['max']:g} mW at tt ({settled:.2f} mA)"
    top.hlines(settled, ramp, HOLD[0] * 1e6, color="0.4", linestyle="-.", linewidth=1, label=label)
    top.hlines(settled, restart, 26, color="0.4", linestyle="-.", linewidth=1)
    bottom.text(ramp, 0.02, " start-up limit", fontsize=6.5, transform=bottom.get_xaxis_transform())
    bottom.text(HOLD[0] * 1e6, 0.02, " held at zero", fontsize=6.5, transform=bottom.get_xaxis_transform())
    bottom.text(restart, 0.02, " restart limit", fontsize=6.5, transform=bottom.get_xaxis_transform())
    top.set_ylabel("Supply current (mA)")
    bottom.set_ylabel("Rload drop (V)")
    bottom.set_xlabel("Time (us)")
    bottom.set_xlim(0, 26)
    top.legend(fontsize=6.5, loc="upper right")
    footnote(shape, run_text + " Supply ramp 0 to 1 us. The Rload drop follows M1's current.")
    return finish(shape, "curve_startup.png")


def replica_plot(rows, errors, run_text):
    shape, (axis,) = figure()
    low, high = rows["atest_mismatch"]["min"], rows["atest_mismatch"]["max"]
    bins = np.arange(np.floor(low) - 1, np.ceil(high) + 1.5, 1.0)
    for corner, data in errors.items():
        axis.hist(data, bins=bins, histtype="step", color=COLOURS[corner], linewidth=1.4,
                  label=f"{corner}, mean {np.mean(data):.2f} %, sigma {np.std(data, ddof=1):.2f} %")
    axis.axvline(low, color="0.2", linestyle="--", linewidth=1, label=f"limits {low:g} % and {high:g} %")
    axis.axvline(high, color="0.2", linestyle="--", linewidth=1)
    axis.set_xlabel("ATEST current error against a tenth of M1's current (%)")
    axis.set_ylabel("Samples per 1 % bin")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6.5, loc="upper left")
    footnote(shape, run_text)
    return finish(shape, "curve_replica.png")


# mismatch record

def page_rows(text):
    """Rows of the list-tables of a generated page, as lists of cells."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:].strip())
    return rows


def mismatch_record(page):
    """Replica errors of the mismatch record and the run that made them, as its page states."""
    samples = next(count for name, _, count, _ in records.MISMATCH_ROWS if name == "atest_mismatch")
    corners = next(at for name, *_, at in records.MISMATCH_ROWS if name == "atest_mismatch")
    errors = replica_errors(MISMATCH / "spec" / "values.csv", corners, samples)
    if not page.exists():
        raise CurveError(f"{page} is missing; run make mismatch")
    commit = stated_run(page.read_text(), errors)
    return errors, commit, MISMATCH / "spec" / "testbus" / f"{corners[0]}_sample_1" / "cells.spice"


def stated_run(text, errors):
    """The commit that the mismatch page names, once its means are seen to be those of the errors."""
    match = re.search(r"run on commit (.+?), outside CI", text)
    if not match:
        raise CurveError("the mismatch page names no run; run make mismatch")
    for corner, data in errors.items():
        stated = [row for row in page_rows(text) if row[0].startswith("testbus.replica_error_pct") and row[1:2] == [corner]]
        if len(stated) != 1 or len(stated[0]) < 4 or stated[0][3] != f"{np.mean(data):.4g}":
            raise CurveError(f"the mismatch page does not hold the mean of the record at {corner}; run make mismatch")
    return match.group(1)


# caption page

def caption_page(runs, view, mismatch_commit, mismatch_view, model_folder, made):
    commands = "\n".join(f"   {runs['corners'][corner]['command'].replace(str(ROOT) + '/', '')}" for corner in CORNERS)
    model = (f" Dotted curves on the gain and compression plots are the fitted Verilog-A model, read from the CSV files "
             f"in ``{model_folder}``, and are model results." if model_folder else "")
    lines = [
        "Curves",
        "======",
        "",
        "This page and the PNG files beside it are generated by ``make curves`` (benches/curves.py). "
        f"The curves were simulated on commit {runs['commit']}, outside CI, one corner at a time by the commands below. "
        f"{view_sentence(*view)} The ac, noise, supply and startup decks are the benches' own, "
        "with a wider sweep and a ``write`` of the plotted vectors, and the compression curve reads the raw files of "
        f"the compression bench itself.{model}",
        "",
        ".. code-block:: none",
        "",
        commands,
        "",
        f"The replica error histogram is the mismatch record of ``make mismatch`` on commit {mismatch_commit}. "
        f"{view_sentence(*mismatch_view)}",
    ]
    for name, caption in made:
        lines += ["", f".. figure:: {name}", "", f"   {caption}"]
    (DOC / "curves.rst").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", type=Path, help="folder of the model's CORNER_gain.csv and CORNER_compression.csv")
    parser.add_argument("--replot", action="store_true", help="plot the runs already in build/curves")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()
    model_folder = arguments.model and arguments.model.resolve()
    if model_folder and model_folder.is_relative_to(ROOT):
        model_folder = model_folder.relative_to(ROOT)

    try:
        project, limits, rows = records.configuration()
        library = project["library"]["cells"]
        model = model_curves(arguments.model) if arguments.model else None
        errors, mismatch_commit, mismatch_cells = mismatch_record(DOC / "mismatch.rst")
        mismatch_view = ordered_view(mismatch_cells, library, "make mismatch")
        if arguments.replot:
            if not (OUT / "runs.json").exists():
                raise CurveError(f"{OUT / 'runs.json'} is missing; run make curves")
            runs = json.loads((OUT / "runs.json").read_text())
        else:
            runs = simulate(arguments.jobs)
        vdd = {corner["name"]: corner["vdd"] for corner in limits["corner"]}
        log = {}
        for corner in CORNERS:
            log.update(printed((OUT / corner / "sim.log").read_text()))

        view = run_view(["curve_ac", "curve_noise", "curve_supply", "compression"], CORNERS, library)
        if run_view(["curve_startup"], STARTUP_CORNERS, library) != view:
            raise CurveError("the startup runs simulated another netlist")
        run_text = f"View: {view_note(*view)}.\nRun: make curves, commit {runs['commit']}."
        model_text = f" Dotted: Verilog-A model from {model_folder}." if model else ""
        label = "extracted" if view[0] else "schematic"
        model_label = " and model" if model else ""
        samples = len(next(iter(errors.values())))
        mismatch_text = (f"View: {view_note(*mismatch_view)}.\n"
                         f"Run: make mismatch, commit {mismatch_commit}, {samples} samples per corner.")

        made = [
            (gain_plot(rows, run_text, model, model_text),
             f"Gain from the available source voltage to the mixer gate and S11, 1 to 5 GHz, at every corner "
             f"({label}{model_label}), with the band shaded."),
            (noise_plot(rows, run_text), f"Noise figure from .noise with the source at 290 K, at every corner ({label})."),
            (compression_plot(rows, run_text, model, model_text, log),
             "Fundamental at OUT against available input power at the eight levels of the compression bench, "
             f"with the small-signal line and the 1 dB point, at every corner ({label}{model_label})."),
            (supply_plot(rows, run_text), f"Rejection of VDD ripple at OUT, 100 MHz to 2.5 GHz, at every corner ({label})."),
            (startup_plot(rows, run_text, vdd),
             "Supply current and the drop over Rload, which follows M1's current, during the supply ramp and the restart "
             f"after the forced zero-current state, at tt and ss_cold ({label}). From 12 to 15 us the supply current "
             "includes that of the bench's hold switch, which pulls PB to VDD."),
            (replica_plot(rows, errors, mismatch_text),
             f"ATEST current error of the {samples}-sample mismatch record at tt and ss_cold "
             f"({'extracted' if mismatch_view[0] else 'schematic'})."),
        ]
        caption_page(runs, view, mismatch_commit, mismatch_view, model_folder, [(path.name, text) for path, text in made])
    except (CurveError, OSError, rawfile.RawFileError, compression.CompressionError) as error:
        sys.exit(f"curves: {error}")
    for path, _ in made:
        print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} kB")
    print(f"doc/curves.rst written, {runs['seconds']} s of simulation")


if __name__ == "__main__":
    main()
