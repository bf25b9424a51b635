import argparse
import re
import sys
import tomllib
from pathlib import Path

PORTS = ["TEST0", "TEST1", "EN", "LOW_GAIN", "ON", "ON_B", "EN_REP", "EN_REP_B", "EN_DET", "EN_CLAMP", "LOW", "LOW_B", "VDD", "VSS"]
SUPPLIES = {"VDD", "VSS"}
DESIGN = "test_decoder"
ROUTED = "test_decoder_routed"

UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


class NetlistError(ValueError):
    pass


def joined_lines(text):
    """Lines of a SPICE or SPEF text with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_cdl(text, design=DESIGN):
    """Ports and instance lines of one subcircuit of a write_cdl netlist."""
    ports, body, inside = None, [], False
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == design:
            if ports is not None:
                raise NetlistError(f"subcircuit {design} appears twice")
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            if words[0][0] not in "Xx" or len(words) < 3:
                raise NetlistError(f"unexpected line in {design}: {line}")
            body.append(words)
    if ports is None:
        raise NetlistError(f"no subcircuit {design} in the netlist")
    if inside:
        raise NetlistError(f"subcircuit {design} has no .ENDS")
    if not body:
        raise NetlistError(f"subcircuit {design} has no instances")
    return ports, body


def read_spef(text):
    """Total capacitance in farads of every net of a SPEF file, by net name."""
    lines = joined_lines(text)
    scale, names, nets = None, {}, {}
    in_map = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in UNITS or not re.fullmatch(r"\d+(\.\d*)?", words[1]):
                raise NetlistError(f"unreadable capacitance unit: {line}")
            scale = float(words[1]) * UNITS[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            in_map = True
        elif in_map and re.fullmatch(r"\*\d+", words[0]):
            if len(words) != 2:
                raise NetlistError(f"unreadable name map line: {line}")
            names[words[0]] = words[1]
        elif words[0] == "*D_NET":
            in_map = False
            if scale is None:
                raise NetlistError("*D_NET before *C_UNIT")
            if len(words) != 3:
                raise NetlistError(f"unreadable net line: {line}")
            name = names.get(words[1], words[1]) if words[1].startswith("*") else words[1]
            if name.startswith("*"):
                raise NetlistError(f"net {name} is not in the name map")
            try:
                capacitance = float(words[2]) * scale
            except ValueError:
                raise NetlistError(f"unreadable net capacitance: {line}") from None
            if capacitance < 0:
                raise NetlistError(f"negative capacitance on {name}")
            nets[name.replace("\\", "")] = capacitance
        elif words[0].startswith("*"):
            in_map = False
    if scale is None:
        raise NetlistError("the SPEF has no *C_UNIT")
    if not nets:
        raise NetlistError("the SPEF has no nets")
    return nets


def masters(cdl_text):
    """Subcircuits that the routed decoder instantiates."""
    return sorted({words[-1] for words in read_cdl(cdl_text)[1]})


def unextracted(cdl_text, configuration):
    """Masters of the routed decoder that the configuration does not simulate from the kit's layout.

    A cell left out would come from the kit's SPICE, which has no junction areas.
    """
    listed = set(configuration.get("library", {}).get("cells", []))
    extracted = {cell["name"] for cell in configuration.get("cell", []) if cell.get("parasitics") and cell["name"] in listed}
    return [name for name in masters(cdl_text) if name not in extracted]


def build(cdl_text, spef_text, source, wires_included=True):
    """The routed decoder with its wire capacitances, behind a wrapper in the decoder's port order.

    Without the wire capacitances the netlist is the one that LVS compares, since LVS refuses
    ideal capacitors.
    """
    ports, body = read_cdl(cdl_text)
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"the routed decoder has ports {ports}, not {PORTS}")
    wires = read_spef(spef_text)

    nets = set()
    for words in body:
        nets.update(words[1:-1])
    signals = nets - SUPPLIES
    unknown = sorted(set(wires) - nets)
    if unknown:
        raise NetlistError(f"SPEF nets not in the netlist: {unknown}")
    bare = sorted(signals - set(wires))
    if bare:
        raise NetlistError(f"netlist nets with no SPEF entry: {bare}")

    lines = [
        f"* routed test decoder, written by {source}",
        "* from the flow's write_cdl netlist, with each net's SPEF capacitance to VSS"
        if wires_included else "* from the flow's write_cdl netlist, without wire capacitance, for LVS",
        "",
        f".subckt {ROUTED} {' '.join(ports)}",
    ]
    lines += [" ".join(words) for words in body]
    lines.append("")
    if wires_included:
        lines += [f"Cwire_{net} {net} VSS {wires[net]:.4e}" for net in sorted(wires)]
    lines += [".ends", "", f".subckt {DESIGN} {' '.join(PORTS)}", f"Xrouted {' '.join(ports)} {ROUTED}", ".ends", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SPICE decoder from the routed CDL and SPEF")
    parser.add_argument("--cdl", required=True, type=Path)
    parser.add_argument("--spef", required=True, type=Path)
    parser.add_argument("--listed", required=True, type=Path, help="configuration that must extract every kit cell")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--lvs-out", type=Path, help="the same netlist without wire capacitance")
    arguments = parser.parse_args(argv)
    try:
        cdl = arguments.cdl.read_text()
        spef = arguments.spef.read_text()
        text = build(cdl, spef, "flow/run.sh")
        lvs_text = build(cdl, spef, "flow/run.sh", wires_included=False)
        missing = unextracted(cdl, tomllib.loads(arguments.listed.read_text()))
    except (OSError, NetlistError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"decoder netlist: {error}")
    if missing:
        sys.exit(f"decoder netlist: list {', '.join(missing)} in {arguments.listed} with parasitics = \"c\"")
    outputs = [(arguments.out, text)] + ([(arguments.lvs_out, lvs_text)] if arguments.lvs_out else [])
    for path, content in outputs:
        partial = path.with_suffix(".partial")
        partial.write_text(content)
        partial.replace(path)


if __name__ == "__main__":
    main()
