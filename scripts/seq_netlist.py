import json
import re
import sys

USAGE = "usage: python3 scripts/seq_netlist.py NETLIST.json CELLS.spice OUT.spice"
TOP = "rieta_seq"
SUPPLIES = ("VDD", "VSS")
PORTS = ("clk", "rst_n", "en", "bias_en", "trig_en", "rdy")


def kit_pins(path):
    pins = {}
    with open(path) as file:
        for line in file:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    if not pins:
        raise ValueError(f"{path}: no .subckt lines")
    return pins


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names or net["hide_name"]:
                continue
            base = re.sub(r"\W", "_", name)
            names[bit] = base if len(net["bits"]) == 1 else f"{base}_{index}"
    return names


def node(bit, names, where):
    if isinstance(bit, str):
        raise ValueError(f"{where} is tied to the constant {bit!r}, which has no cell")
    return names.get(bit, f"net{bit}")


def write(design, cells_spice, out):
    module = design["modules"][TOP]
    pins = kit_pins(cells_spice)
    names = net_names(module)

    if tuple(module["ports"]) != PORTS:
        raise ValueError(f"ports {' '.join(module['ports'])} differ from {' '.join(PORTS)}")
    ports = []
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise ValueError(f"port {name} is wider than one bit")
        ports.append(node(port["bits"][0], names, f"port {name}"))
    if len(set(ports)) != len(ports):
        raise ValueError("two ports share a net")

    used = set(names.values())
    if len(used) != len(names):
        raise ValueError("two nets map to the same node name")

    lines = [f".subckt {TOP} {' '.join(SUPPLIES + tuple(ports))}"]
    hidden = 0
    for name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in pins:
            raise ValueError(f"cell {name} of type {kind} is not in {cells_spice}")

        if cell["hide_name"]:
            hidden += 1
            label = f"x{hidden}"
        else:
            label = "x" + re.sub(r"\W", "_", name)

        signal_pins = [pin for pin in pins[kind] if pin not in SUPPLIES]
        extra = set(cell["connections"]) - set(signal_pins)
        if extra:
            raise ValueError(f"{kind} has no kit pins {sorted(extra)}")

        # the kit's own pin order, which differs from the liberty's
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError(f"{label} pin {pin} is wider than one bit")
                nodes.append(node(bits[0], names, f"{label} pin {pin}"))
            elif cell["port_directions"].get(pin) == "output":
                nodes.append(f"{label}_{pin.lower()}_open")
            else:
                raise ValueError(f"{label} ({kind}) input {pin} is unconnected")
        lines.append(f"{label} {' '.join(nodes)} {kind}")

    lines.append(f".ends {TOP}")
    with open(out, "w") as file:
        file.write("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as file:
            design = json.load(file)
        write(design, argv[2], argv[3])
    except (OSError, ValueError, KeyError) as error:
        print(f"seq_netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
