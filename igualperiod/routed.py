import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
WIRE = "cparasitic"          # the kit's wire load, which follows the corner
C_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}


class NetlistError(ValueError):
    pass


# CDL

def read_cdl(path):
    """Name, ports and instances (name, nets, cell) of the one subcircuit of a CDL netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no CDL netlist")

    lines = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with nothing before it")
            lines[-1][1].extend(line[1:].split())
        else:
            lines.append((number, line.split()))

    name, ports, instances, ended = None, None, [], False
    for number, words in lines:
        keyword = words[0].upper()
        where = f"{path}:{number}"
        if keyword == ".SUBCKT":
            if name is not None:
                raise NetlistError(f"{where}: a second subcircuit")
            if len(words) < 2:
                raise NetlistError(f"{where}: subcircuit without a name")
            name, ports = words[1], words[2:]
        elif keyword == ".ENDS":
            if name is None or ended:
                raise NetlistError(f"{where}: .ENDS without its subcircuit")
            ended = True
        elif keyword.startswith("X"):
            if name is None or ended:
                raise NetlistError(f"{where}: instance outside the subcircuit")
            if len(words) < 3:
                raise NetlistError(f"{where}: instance without nets or cell")
            instances.append((words[0], words[1:-1], words[-1]))
        else:
            raise NetlistError(f"{where}: unexpected line {' '.join(words)!r}")

    if name is None or not ended:
        raise NetlistError(f"{path}: no whole subcircuit")
    if not instances:
        raise NetlistError(f"{path}: subcircuit {name} holds no instance")
    return name, ports, instances


# SPEF

def read_spef_caps(path):
    """Total capacitance of every net of a SPEF file, in farads."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no SPEF file")

    unit, names, caps = None, {}, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        where = f"{path}:{number}"
        if not words:
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in C_UNITS:
                raise NetlistError(f"{where}: capacitance unit {' '.join(words[1:])!r}")
            unit = float(words[1]) * C_UNITS[words[2].upper()]
        elif re.fullmatch(r"\*\d+", words[0]) and len(words) == 2 and not caps:
            names[words[0]] = words[1]
        elif words[0] == "*D_NET":
            if len(words) != 3:
                raise NetlistError(f"{where}: expected '*D_NET net total'")
            if unit is None:
                raise NetlistError(f"{where}: net before *C_UNIT")
            net = names.get(words[1], words[1])
            if net.startswith("*"):
                raise NetlistError(f"{where}: {words[1]} is not in the name map")
            try:
                total = float(words[2])
            except ValueError:
                raise NetlistError(f"{where}: total {words[2]!r} is not a number") from None
            if not total >= 0:
                raise NetlistError(f"{where}: total {words[2]!r} is not a capacitance")
            if net in caps:
                raise NetlistError(f"{where}: net {net} appears twice")
            caps[net] = total * unit

    if not caps:
        raise NetlistError(f"{path}: no *D_NET")
    return caps


# SPICE

def spice_name(name):
    """A name ngspice reads as one plain word: bus brackets, escapes and $ become _."""
    return re.sub(r"[^A-Za-z0-9_.]", "_", name.replace("\\", ""))


def wire_loads(ports, instances, caps):
    """Net and capacitance of every wire load, in the order of first use."""
    pins = {}
    for _, nets, _ in instances:
        for net in nets:
            pins[net] = pins.get(net, 0) + 1

    if unknown := [net for net in caps if net not in pins and net not in ports]:
        raise NetlistError(f"the SPEF has nets that the netlist lacks: {', '.join(unknown[:5])}")

    # A net with one pin and no port is an unused output, which has no wire.
    bare = [net for net, count in pins.items()
            if net not in caps and net not in SUPPLIES and (count > 1 or net in ports)]
    if bare:
        raise NetlistError(f"the SPEF has no capacitance for {', '.join(bare[:5])}")
    return [(net, caps[net]) for net in pins if net in caps]


def write_spice(name, ports, instances, caps, port_order, path):
    if sorted(port_order) != sorted(ports):
        raise NetlistError(f"ports {' '.join(port_order)} are not the netlist's {' '.join(ports)}")

    renamed = {}
    for original in [*ports, *(net for _, nets, _ in instances for net in nets)]:
        new = spice_name(original)
        if renamed.setdefault(new, original) != original:
            raise NetlistError(f"{original} and {renamed[new]} both become {new}")

    lines = [
        f"* {name} as routed by the stock OpenROAD flow, written by igualperiod.routed from",
        "* its CDL netlist and SPEF. Every net carries its extracted capacitance to VSS.",
        f".subckt {name} {' '.join(map(spice_name, port_order))}",
    ]
    for instance, nets, cell in instances:
        lines.append(f"{spice_name(instance)} {' '.join(map(spice_name, nets))} {cell}")
    for number, (net, farads) in enumerate(wire_loads(ports, instances, caps), start=1):
        lines.append(f"XWIRE{number} {spice_name(net)} VSS {WIRE} C={farads * 1e15:.4f}f")
    lines.append(f".ends {name}")
    Path(path).write_text("\n".join(lines) + "\n")
    return len(instances)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m igualperiod.routed",
        description="Writes a routed netlist as a SPICE subcircuit with its wire loads.")
    parser.add_argument("cdl")
    parser.add_argument("spef")
    parser.add_argument("output")
    parser.add_argument("--ports", required=True,
                        help="the subcircuit's ports in the order the decks use, as in the CDL")
    args = parser.parse_args(argv)
    try:
        name, ports, instances = read_cdl(args.cdl)
        count = write_spice(name, ports, instances, read_spef_caps(args.spef),
                            args.ports.split(), args.output)
    except NetlistError as problem:
        print(f"routed: {problem}", file=sys.stderr)
        return 1
    print(f"routed: {name}, {count} instances, to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
