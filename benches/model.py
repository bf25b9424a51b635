import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import loops
from benches.compression_post import FREQUENCY, LEVELS_DBM, PERIODS
from measure import compression, fitting, rawfile

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "benches/harness.sp"
MODEL = "coexist_lna_model"
DUT = "Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna"
BENCHES = ["ac", "noise", "compression", "supply"]

# figures that each bench deck prints, which the runs must all give
PRINTED = {
    "ac": ["gain_min_db", "s11_max_db"],
    "noise": ["pad_nf_db", "nf_db"],
    "compression": [],
    "supply": ["ir_drop_v", "rejection_min_db"],
}

# M2's fall from its triode edge to zero current, which the eight levels barely reach
VKNEE = 0.1

# the rail filter and the output conductance are fitted to the supply sweep up to here
SUPPLY_FIT_MAX_HZ = 2e8

# printed name, scale and unit of each parameter of model/lna.va
PARAMETERS = {
    "rin": ("param_rin_ohm", 1.0, "ohm"),
    "cin": ("param_cin_ff", 1e15, "fF"),
    "en": ("param_en_nv", 1e9, "nV/Hz^0.5"),
    "iq": ("param_iq_ma", 1e3, "mA"),
    "gm": ("param_gm_ms", 1e3, "mS"),
    "a2": ("param_a2_ma_per_v2", 1e3, "mA/V^2"),
    "a3": ("param_a3_ma_per_v3", 1e3, "mA/V^3"),
    "vlow": ("param_vlow_v", 1.0, "V"),
    "vhigh": ("param_vhigh_v", 1.0, "V"),
    "rout": ("param_rout_ohm", 1.0, "ohm"),
    "gout": ("param_gout_us", 1e6, "uS"),
    "vout0": ("param_vout0_v", 1.0, "V"),
    "cout": ("param_cout_ff", 1e15, "fF"),
    "vedge": ("param_vedge_v", 1.0, "V"),
    "vknee": ("param_vknee_v", 1.0, "V"),
    "rrail": ("param_rrail_ohm", 1.0, "ohm"),
    "crail": ("param_crail_pf", 1e12, "pF"),
}


class BenchError(RuntimeError):
    pass


def replace_line(lines, old, new):
    found = [index for index, line in enumerate(lines) if line.strip() == old]
    if len(found) != 1:
        raise BenchError(f"a bench deck holds the line {old!r} {len(found)} times, not once")
    index = found[0]
    return lines[:index] + new + lines[index + 1:]


def deck(name, dut, changes=()):
    """A bench deck of benches/ with its includes, its device under test and the probes of this bench.

    The mixer load sits behind a zero-volt source, so that its current is read in every run.
    """
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    lines = replace_line(lines, ".include ../cells/coexist_lna.spice", dut["include"])
    lines = replace_line(lines, ".include harness.sp", [f".include {HARNESS}"])
    lines = replace_line(lines, DUT, dut["instance"])
    lines = replace_line(lines, "Xmixer out mixer_load", ["Vmixer_probe out mixer_in dc 0", "Xmixer mixer_in mixer_load"])
    lines = replace_line(lines, ".control", [".control", "set num_threads=1"])
    for old, new in changes:
        lines = replace_line(lines, old, new)
    text = "\n".join(lines) + "\n"
    for old, new in dut.get("rename", {}).items():
        text = re.sub(re.escape(old), new, text, flags=re.IGNORECASE)
    return text


def probes(vddf):
    """Lines added to each bench deck to write what the fit reads."""
    return {
        "ac": [
            ("Xmixer mixer_in mixer_load", ["Xmixer mixer_in mixer_load", "Iout_probe 0 out dc 0 ac 0"]),
            ("run", ["run", "write ac.raw v(out) v(rfin) i(vrf) i(vmixer_probe)"]),
            # output admittance, taken after the deck's own measures
            (".endc", ["alter @vrf[acmag] = 0", "alter @iout_probe[acmag] = 1", "run",
                       "write output.raw v(out) i(vmixer_probe)", ".endc"]),
        ],
        "noise": [],
        "compression": [],
        "supply": [
            ("op", ["op", f"write supply_op.raw v(vdd) v({vddf}) v(out)"]),
            ("run", ["run", f"write supply.raw v(vdd) v({vddf}) v(out) v(source) i(vmixer_probe)"]),
        ],
    }


def transistors(folder):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.spice").write_text(loops.top_level())
    return {
        "include": [f".include {header}", f".include {netlist}", f".include {folder / 'top.spice'}"],
        "instance": [DUT],
        "vddf": "xdut.vddf",
    }


def fitted(parameters, header=None):
    values = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    return {
        "include": [f".include {header or os.environ['SIGNOFF_HEADER']}", f".model lna_fit {MODEL} {values}"],
        "instance": ["Nlna rfin out vdd 0 lna_fit"],
        "vddf": "nlna#vddf",
        "rename": {"xdut.vddf": "nlna#vddf"},
    }


def number(text):
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"unreadable figure {text!r}") from None


def simulate(folder, dut, benches=BENCHES, changes=None, environment=None):
    """Runs the bench decks on one device under test in folder, and returns what each printed."""
    folder.mkdir(parents=True, exist_ok=True)
    changes = changes or probes(dut["vddf"])
    printed = {}
    for name in benches:
        (folder / f"{name}.sp").write_text(deck(name, dut, changes[name]))
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, env=environment)
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        if done.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"ngspice failed on {folder / name}.sp; see {folder / name}.log")
        found = {}
        for match in re.finditer(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", log, re.MULTILINE):
            found[match.group(1)] = number(match.group(2))
        missing = [figure for figure in PRINTED[name] if figure not in found]
        if missing:
            raise BenchError(f"{folder / name}.sp printed no {', '.join(missing)}; see {folder / name}.log")
        printed[name] = found
    return printed


def read(path, analysis, names):
    """The last plot of a raw file, which must hold the named vectors."""
    plot = rawfile.last(path, analysis)
    missing = [name for name in names if name not in plot]
    if missing:
        raise BenchError(f"{path} holds no {', '.join(missing)}")
    return plot


def at(frequency, values, where=FREQUENCY):
    """A complex sweep interpolated at one frequency inside it."""
    frequency = np.real(frequency)
    if not frequency[0] <= where <= frequency[-1]:
        raise BenchError(f"{where:.4g} Hz lies outside the sweep")
    return np.interp(where, frequency, np.real(values)) + 1j * np.interp(where, frequency, np.imag(values))


def gain_at_centre_db(folder):
    plot = read(folder / "ac.raw", "AC Analysis", ["frequency", "v(out)"])
    return 20 * np.log10(np.abs(at(plot["frequency"], plot["v(out)"])))


def compression_levels(folder, frequency=FREQUENCY, levels=LEVELS_DBM):
    """Fundamental peak of OUT, its mean and its starting level at each level of the compression deck."""
    peaks, means, starts = [], [], []
    for index, level in enumerate(levels):
        plot = read(folder / f"compression_{index}.raw", "Transient Analysis", ["time", "v(out)", "v(emf)"])
        emf = compression.fundamental(plot["time"], plot["v(emf)"], frequency, PERIODS)
        expected = compression.available_dbm_to_emf(level)
        if abs(emf / expected - 1) > 0.01:
            raise BenchError(f"level {index}: source EMF {emf:.4g} V, expected {expected:.4g} V")
        peaks.append(compression.fundamental(plot["time"], plot["v(out)"], frequency, PERIODS))
        means.append(compression.mean_level(plot["time"], plot["v(out)"], frequency, PERIODS))
        starts.append(plot["v(out)"][0])
    return np.array(peaks), np.array(means), np.array(starts)


def p1db(peaks, what):
    """Input P1dB of the compression deck's levels, or None where the eight levels cannot place it."""
    try:
        found = compression.input_p1db(LEVELS_DBM, peaks)
    except compression.CompressionError as error:
        print(f"note: no P1dB of the {what}, because {error}")
        return None
    if found is None:
        print(f"note: the {what}'s gain is within 1 dB of its small-signal value up to {LEVELS_DBM[-1]} dBm, "
              "so that level is printed")
        return float(LEVELS_DBM[-1])
    return found


def fit_linear(folder):
    """Input, output, transconductance, rail and supply parameters from the core's small-signal runs."""
    ac = read(folder / "ac.raw", "AC Analysis", ["frequency", "v(out)", "v(rfin)", "i(vrf)", "i(vmixer_probe)"])
    frequency = np.real(ac["frequency"])
    omega = 2 * np.pi * frequency
    current = -ac["i(vrf)"]
    impedance = ac["v(rfin)"] / current
    rin, cin = fitting.series_rc(frequency, impedance)
    mixer = ac["i(vmixer_probe)"] / ac["v(out)"]

    output = read(folder / "output.raw", "AC Analysis", ["frequency", "v(out)", "i(vmixer_probe)"])
    if not np.allclose(np.real(output["frequency"]), frequency):
        raise BenchError("the output admittance sweep does not match the gain sweep")
    own = 1 / output["v(out)"] - output["i(vmixer_probe)"] / output["v(out)"]
    conductance, cout = fitting.shunt_rc(frequency, own)
    load = conductance + 1j * omega * cout + mixer
    gm = fitting.transconductance(frequency, ac["v(out)"] / ac["v(rfin)"], rin, cin, load)

    supply = read(folder / "supply.raw", "AC Analysis",
                  ["frequency", "v(vdd)", "v(xdut.vddf)", "v(out)", "i(vmixer_probe)"])
    sweep = np.real(supply["frequency"])
    low = sweep <= SUPPLY_FIT_MAX_HZ
    if np.count_nonzero(low) < 2:
        raise BenchError("the supply sweep has fewer than two points in the rail filter's range")
    ripple = {name: supply[name][low] for name in ("v(vdd)", "v(xdut.vddf)", "v(out)", "i(vmixer_probe)")}
    gout = fitting.output_conductance(sweep[low], ripple["v(xdut.vddf)"], ripple["v(out)"], ripple["i(vmixer_probe)"],
                                      conductance, cout)
    rout = 1 / (conductance - gout)

    quiet = read(folder / "supply_op.raw", "Operating Point", ["v(vdd)", "v(xdut.vddf)", "v(out)"])
    vdd, vddf, out = (float(quiet[name][0]) for name in ("v(vdd)", "v(xdut.vddf)", "v(out)"))
    iq = (vddf - out) / rout
    if iq <= 0 or vdd <= vddf:
        raise BenchError(f"the quiet levels VDD {vdd:.4f} V, VDDF {vddf:.4f} V and OUT {out:.4f} V give no core current")
    rrail = (vdd - vddf) / iq

    output_node = gout + 2j * np.pi * sweep[low] * cout + ripple["i(vmixer_probe)"] / ripple["v(out)"]
    crail = fitting.rail_capacitance(sweep[low], ripple["v(xdut.vddf)"] / ripple["v(vdd)"], rrail,
                                     1 / (rout + 1 / output_node))

    source = at(frequency, 2 / current - impedance)
    centre = 1 / (2j * np.pi * FREQUENCY * cin)
    return {
        "parameters": {"rin": rin, "cin": cin, "iq": iq, "gm": gm, "rout": rout, "gout": gout, "vout0": out,
                       "cout": cout, "rrail": rrail, "crail": crail},
        "mixer_capacitance": float(np.imag(at(frequency, mixer)) / (2 * np.pi * FREQUENCY)),
        "gate_per_emf": float(np.abs(centre / (source + rin + centre))),
        "rail": vddf,
    }


def large_signal(linear, nonlinear=None):
    """The fitting's view of the model's core, from the linear fit and, once known, the compression fit."""
    parameters = linear["parameters"]
    shape = nonlinear or {"a2": 0.0, "a3": 0.0, "vedge": 0.0}
    return fitting.Core(iq=parameters["iq"], gm=parameters["gm"], a2=shape["a2"], a3=shape["a3"], vedge=shape["vedge"],
                        vknee=VKNEE, rout=parameters["rout"], gout=parameters["gout"], vout0=parameters["vout0"],
                        load_capacitance=parameters["cout"] + linear["mixer_capacitance"], rail=linear["rail"])


def fit_compression(linear, peaks, shifts, nonlinear=None, correction=None):
    core, residuals = fitting.fit_compression(large_signal(linear, nonlinear), LEVELS_DBM, linear["gate_per_emf"],
                                              FREQUENCY, peaks, shifts, correction)
    vlow, vhigh = core.input_range()
    return {"a2": core.a2, "a3": core.a3, "vlow": vlow, "vhigh": vhigh, "vedge": core.vedge, "vknee": core.vknee}, residuals


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        core = simulate(folder / "core", transistors(folder / "core"))
        linear = fit_linear(folder / "core")
        peaks, means, starts = compression_levels(folder / "core")
        nonlinear, _ = fit_compression(linear, peaks, means - starts)

        # The fit's own simulation holds the rail and takes the mixer as a fixed capacitance, so a first
        # run of the model gives the gain drop and shift that the full circuit adds, and the fit is repeated.
        first = {**linear["parameters"], **nonlinear, "en": 0.0}
        noiseless = simulate(folder / "model_first", fitted(first), ["noise", "compression"])
        first_peaks, first_means, first_starts = compression_levels(folder / "model_first")
        drop, shift = fitting.predicted(large_signal(linear, nonlinear), LEVELS_DBM, linear["gate_per_emf"], FREQUENCY)
        correction = (fitting.small_signal_drop_db(LEVELS_DBM, first_peaks) - drop, first_means - first_starts - shift)
        nonlinear, residuals = fit_compression(linear, peaks, means - starts, nonlinear, correction)

        parameters = {**linear["parameters"], **nonlinear}
        parameters["en"] = fitting.input_noise_density(core["noise"]["nf_db"], noiseless["noise"]["nf_db"])
        model = simulate(folder / "model", fitted(parameters))
        model_peaks, model_means, model_starts = compression_levels(folder / "model")

        figures = {
            "gain_error_db": gain_at_centre_db(folder / "model") - gain_at_centre_db(folder / "core"),
            "gain_min_db": model["ac"]["gain_min_db"],
            "s11_max_db": model["ac"]["s11_max_db"],
            "nf_db": model["noise"]["nf_db"],
            "p1db_dbm": p1db(model_peaks, "model"),
            "rejection_min_db": model["supply"]["rejection_min_db"],
            "core_gain_centre_db": gain_at_centre_db(folder / "core"),
            "core_gain_min_db": core["ac"]["gain_min_db"],
            "core_s11_max_db": core["ac"]["s11_max_db"],
            "core_nf_db": core["noise"]["nf_db"],
            "core_p1db_dbm": p1db(peaks, "core"),
            "core_rejection_min_db": core["supply"]["rejection_min_db"],
            # in dB of gain drop and in units of fitting.SHIFT_SCALE of OUT's shift
            "compression_fit_rms": float(np.sqrt(np.mean(residuals ** 2))),
        }
    except (BenchError, fitting.FitError, compression.CompressionError, rawfile.RawFileError, OSError) as error:
        sys.exit(f"model bench: {error}")

    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.5g}")
    for name, value in parameters.items():
        label, scale, _ = PARAMETERS[name]
        print(f"{label} = {scale * value:.6g}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    print(f"note: {usage:.1f} s of CPU in the simulations and the fit")
    (folder / "model.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER"),
        "parameters": parameters,
        "figures": figures,
        "compression": {"input_dbm": LEVELS_DBM, "core_peak_v": peaks.tolist(), "model_peak_v": model_peaks.tolist(),
                        "core_shift_v": (means - starts).tolist(), "model_shift_v": (model_means - model_starts).tolist()},
    }, indent=2) + "\n")


if __name__ == "__main__":
    main()
