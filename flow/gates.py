#!/usr/bin/env python3
import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "navbuf_lvl_dec"
PORTS = ["vdd", "vss", "en", "lvl0", "lvl1", "lvl2", "sel_n1", "sel_n2", "sel_n3",
         "sel_n4", "sel_n5", "sel_n6", "sel_n7", "foot", "park"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
PHYSICAL_ONLY = re.compile(r"^sg13g2_fill_\d+$")


class NetlistError(Exception):
    pass


def read_library(text):
    """Port order of each .subckt in a SPICE library."""
    cells = {}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            cells[words[1]] = ports
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    return re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)


def bit_name(net):
    """Verilog name of a net or bit, without escape or spaces."""
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:]
    match = re.fullmatch(r"([A-Za-z_][\w$]*)\s*\[\s*(\d+)\s*\]", net)
    if match:
        return f"{match.group(1)}[{match.group(2)}]"
    if not re.fullmatch(r"[^\s\[\]{}'(),]+", net) or net[0].isdigit():
        raise NetlistError(f"net {net!r} is not supported (constant, slice or concatenation)")
    return net


def read_netlist(text, top=DESIGN):
    """Ports and instances of one structural Verilog module, with nets by their SPICE names."""
    text = strip_comments(text)
    match = re.search(rf"\bmodule\s+{re.escape(top)}\b(.*?)\bendmodule\b", text, re.DOTALL)
    if not match:
        raise NetlistError(f"no module {top}")
    body = match.group(1)

    ports = {}
    instances = []
    joins = []
    for statement in [statement.strip() for statement in body.split(";")][1:]:
        if not statement:
            continue
        keyword = statement.split(None, 1)[0]

        if keyword in ("input", "output", "inout", "wire"):
            declaration = re.fullmatch(r"\w+\s*(?:wire\s*)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)",
                                       statement, re.DOTALL)
            if not declaration:
                raise NetlistError(f"declaration not understood: {statement!r}")
            msb, lsb, names = declaration.groups()
            if keyword == "wire":
                continue
            for name in names.split(","):
                name = bit_name(name)
                if msb is None:
                    ports[name] = keyword
                else:
                    low, high = sorted((int(msb), int(lsb)))
                    for index in range(low, high + 1):
                        ports[f"{name}[{index}]"] = keyword
            continue

        if keyword == "assign":
            assignment = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, re.DOTALL)
            if not assignment:
                raise NetlistError(f"assignment not understood: {statement!r}")
            joins.append((bit_name(assignment.group(1)), bit_name(assignment.group(2))))
            continue

        instance = re.fullmatch(r"([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)", statement, re.DOTALL)
        if not instance:
            raise NetlistError(f"statement not understood: {statement!r}")
        cell, name, connections = instance.groups()
        pins = {}
        for pin, net in re.findall(r"\.\s*(\w+)\s*\(([^()]*)\)", connections):
            if pin in pins:
                raise NetlistError(f"{name}: pin {pin} connected twice")
            pins[pin] = bit_name(net) if net.strip() else None
        instances.append((cell, name.lstrip("\\"), pins))

    # an assign makes one net of two, named after its port if it has one
    group = {}
    for target, source in joins:
        members = group.get(target, {target}) | group.get(source, {source})
        for member in members:
            group[member] = members
    representative = {}
    for members in group.values():
        named = sorted(member for member in members if member in ports)
        if len(named) > 1:
            raise NetlistError(f"ports {', '.join(named)} are joined by an assign")
        chosen = named[0] if named else sorted(members)[0]
        for member in members:
            representative[member] = chosen

    # distinct nets must keep distinct names in SPICE
    spice = {}
    nets = set(ports) | {net for _, _, pins in instances for net in pins.values() if net}
    for net in nets:
        net = representative.get(net, net)
        name = spice_name(net)
        if spice.setdefault(name, net) != net:
            raise NetlistError(f"nets {spice[name]} and {net} both become {name} in SPICE")

    def rename(net):
        return None if net is None else spice_name(representative.get(net, net))

    spice_ports = {spice_name(port): direction for port, direction in ports.items()}
    spice_instances = [(cell, name, {pin: rename(net) for pin, net in pins.items()})
                       for cell, name, pins in instances]
    return spice_ports, spice_instances


def spice_name(name):
    """lvl[0] as lvl0, and any other character that SPICE does not take as _."""
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    if match:
        name = match.group(1) + match.group(2)
    return re.sub(r"\W", "_", name)


def write_spice(ports, instances, library, source="", script="flow/gates.py"):
    missing = [port for port in PORTS if port not in SUPPLIES.values() and port not in ports]
    extra = [port for port in ports if port not in PORTS]
    if missing or extra:
        raise NetlistError(f"ports differ from the subcircuit's: missing {missing}, extra {extra}")

    lines = [
        f"* {DESIGN}: gate netlist of the level decoder over the sg13g2_stdcell subcircuits",
        f"* generated by {script} from {source}",
        "* do not edit by hand, run the script again",
        "* needs the subcircuits of sg13g2_stdcell.spice",
        "",
        f".subckt {DESIGN} {' '.join(PORTS)}",
    ]
    used = Counter()
    names = set()
    for cell, name, pins in instances:
        if PHYSICAL_ONLY.match(cell):
            continue
        if cell not in library:
            raise NetlistError(f"{name}: cell {cell} has no subcircuit in the library")
        unknown = set(pins) - set(library[cell])
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in library[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            net = pins.get(pin)
            if net is None:
                raise NetlistError(f"{name}: pin {pin} of {cell} is not connected")
            nodes.append(spice_name(net))
        instance = "x" + spice_name(name)
        if instance in names:
            raise NetlistError(f"instance name {instance} is used twice")
        names.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
        used[cell] += 1
    lines.append(f".ends {DESIGN}")
    return "\n".join(lines) + "\n", used


def default_netlist():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    return work / "results" / "ihp-sg13g2" / DESIGN / "base" / "6_final.v"


def display_path(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def main():
    parser = argparse.ArgumentParser(description="Write the decoder's gate netlist as SPICE.")
    parser.add_argument("--netlist", type=Path, default=default_netlist())
    parser.add_argument("--library", type=Path)
    parser.add_argument("--output", type=Path, default=ROOT / "spice" / f"{DESIGN}.sp")
    parser.add_argument("--cells", type=Path, help="file for the list of cells used, one a line")
    arguments = parser.parse_args()

    library_path = arguments.library
    if library_path is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            print("error: PDK_ROOT is not set and no --library given", file=sys.stderr)
            return 1
        library_path = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    try:
        library = read_library(library_path.read_text())
        if not library:
            raise NetlistError(f"no subcircuits in {library_path}")
        ports, instances = read_netlist(arguments.netlist.read_text())
        text, used = write_spice(ports, instances, library, source=display_path(arguments.netlist))
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    if arguments.cells:
        arguments.cells.parent.mkdir(parents=True, exist_ok=True)
        arguments.cells.write_text("".join(f"{cell}\n" for cell in sorted(used)))
    for cell in sorted(used):
        print(f"{cell} = {used[cell]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
