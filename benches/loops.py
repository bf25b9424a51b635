import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import rawfile

ROOT = Path(__file__).resolve().parent.parent

# Each loop is opened at a gate, where a series probe source sees a capacitive load against a
# low driving impedance, so a single voltage injection gives the return ratio.
LOOPS = {
    # beta multiplier: the degenerated pair's gates leave NGATE
    "bias_ref": {"gate": "NGATE", "drains": {"PB"}, "sources": {"REF_SOURCE"}},
    # cascoded diode replica: MDR's gate leaves REPLICA_GATE
    "bias_mirror": {"gate": "REPLICA_GATE", "drains": {"REPLICA_DRAIN"}, "sources": {"VSS"}},
}

DECK = """loop bench: beta multiplier loop gain and diode replica phase margin
.include {header}
.include {netlist}
.include {top}
.include {harness}
.options reltol=1e-4

Vsupply source 0 {{vdd}}
Xfeed source vdd supply_feed
Xdut vdd 0 rfin out test1 test0 en atest low_gain coexist_lna
Xnormal 0 low_gain pin_driver
Xenable source en pin_driver
Xidle test1 test0 atest bus_off
Rsource 0 a 50
Xlg a rfin gate_inductor
Xmixer out mixer_load

.param probe_bias_ref = 1
.param probe_bias_mirror = 0

.control
set num_threads=1
ac dec 40 1e3 1e10
write loop_bias_ref.raw v(xdut.xref.loop_forward) v(xdut.xref.ngate)
alterparam probe_bias_ref = 0
alterparam probe_bias_mirror = 1
reset
ac dec 40 1e3 1e10
write loop_bias_mirror.raw v(xdut.xmirror.loop_forward) v(xdut.xmirror.replica_gate)
.endc
.end
"""


class LoopError(RuntimeError):
    pass


def open_loop(netlist, cell, gate, drains, sources):
    """The netlist with the named MOSFETs' gates moved to loop_forward, fed from the gate net by a probe source."""
    # the extraction writes inner nets in lower case, and ngspice ignores case
    gate, drains, sources = gate.lower(), {name.lower() for name in drains}, {name.lower() for name in sources}
    lines = netlist.replace("\n+", " ").splitlines()
    inside, moved, out = False, 0, []
    for line in lines:
        words = line.split()
        if [word.lower() for word in words[:2]] == [".subckt", cell]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            out.append(f"Vloop_probe loop_forward {gate} dc 0 ac {{probe_{cell}}}")
            inside = False
        elif inside and words and words[0][0] in "Xx" and len(words) > 5 and "fet" in words[5]:
            drain, device_gate, source = (word.lower() for word in words[1:4])
            if device_gate == gate and {drain, source} <= drains | sources and (drain in drains or source in drains):
                words[2] = "loop_forward"
                line = " ".join(words)
                moved += 1
        out.append(line)
    if moved == 0:
        raise LoopError(f"no MOSFET in {cell} has its gate on {gate} and a terminal on {sorted(drains)}")
    return "\n".join(out) + "\n", moved


def top_level():
    """coexist_lna without the includes of its own cells, since those come from the sign-off netlist.

    The routed decoder is built outside cells/ and is no listed cell, so its include stays, by absolute path.
    """
    folder = ROOT / "cells"
    lines = []
    for line in (folder / "coexist_lna.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            path = (folder / words[1].strip('"')).resolve()
            if path.parent == folder:
                continue
            line = f".include {path}"
        lines.append(line + "\n")
    return "".join(lines)


def unity_crossing(frequency, gain):
    """First frequency where |gain| falls through one, interpolated in log frequency and dB."""
    magnitude = 20 * np.log10(np.abs(gain))
    below = np.nonzero(magnitude < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise LoopError("the loop gain never crosses unity from above")
    index = below[0]
    share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    log_f = np.log10(frequency[index - 1]) + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))
    return 10 ** log_f


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin in degrees of a negative-feedback return ratio."""
    crossing = unity_crossing(frequency, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return crossing, 180 + np.interp(np.log10(crossing), np.log10(frequency), phase)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    for cell, loop in LOOPS.items():
        netlist, moved = open_loop(netlist, cell, loop["gate"], loop["drains"], loop["sources"])
        print(f"note: {moved} gate(s) opened in {cell}")
    (folder / "opened.spice").write_text(netlist)
    (folder / "top.spice").write_text(top_level())
    (folder / "loops.sp").write_text(DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=folder / "opened.spice", top=folder / "top.spice",
        harness=ROOT / "benches/harness.sp",
    ))
    done = subprocess.run(["ngspice", "-b", "loops.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^error", done.stdout + done.stderr, re.IGNORECASE | re.MULTILINE):
        sys.exit(f"ngspice failed on the loop bench; see {folder / 'ngspice.log'}")

    # positive feedback, so the return ratio is the returned over the injected voltage
    # Only the low-frequency value is printed, because above about 1 GHz the gate capacitance of
    # the opened pair carries the probe's signal straight to NGATE.
    plot = rawfile.last(folder / "loop_bias_ref.raw", "AC Analysis")
    beta = plot["v(xdut.xref.ngate)"] / plot["v(xdut.xref.loop_forward)"]
    print(f"beta_loop_gain = {np.real(beta[0]):.4f}")

    # negative feedback, so the return ratio carries a minus sign
    plot = rawfile.last(folder / "loop_bias_mirror.raw", "AC Analysis")
    frequency = np.real(plot["frequency"])
    replica = -plot["v(xdut.xmirror.replica_gate)"] / plot["v(xdut.xmirror.loop_forward)"]
    crossing, margin = phase_margin(frequency, replica)
    print(f"replica_loop_gain_db = {20 * np.log10(np.abs(replica[0])):.2f}")
    print(f"replica_unity_mhz = {crossing / 1e6:.4g}")
    print(f"replica_phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    main()
