#!/usr/bin/env python3

import argparse
import re
import sys

CELL_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSS", "VNB": "VSS"}
LINE_WIDTH = 110


class NetlistError(Exception):
    pass


# KIT VIEWS
def read_subckt_pins(text):
    """Pin order of every .subckt in a SPICE library, continuation lines joined."""
    pins = {}
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def read_liberty_outputs(text):
    """Output pins of every cell in a Liberty file."""
    outputs = {}
    cell = None
    pin = None
    cell_re = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)')
    pin_re = re.compile(r'^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)')
    direction_re = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?')
    for line in text.splitlines():
        match = cell_re.match(line)
        if match:
            cell = match.group(1)
            outputs.setdefault(cell, set())
            pin = None
            continue
        match = pin_re.match(line)
        if match:
            pin = match.group(1)
            continue
        match = direction_re.match(line)
        if match and cell and pin and match.group(1) == "output":
            outputs[cell].add(pin)
    return outputs


# VERILOG
TOKEN_RE = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+|[().,;=]|\S")


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def tokens_of(text):
    return [token[1:] if token.startswith("\\") else token for token in TOKEN_RE.findall(strip_comments(text))]


def parse_verilog(text):
    """Module name, port list, directions, wires, assigns and cell instances of one flat module."""
    tokens = tokens_of(text)
    if tokens.count("module") != 1:
        raise NetlistError("the netlist must hold exactly one module")
    position = tokens.index("module")

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise NetlistError("the netlist ends early")
        token = tokens[position]
        if expected is not None and token != expected:
            raise NetlistError(f"expected '{expected}', found '{token}'")
        position += 1
        return token

    def take_name():
        token = take()
        if token in "().,;=" or re.fullmatch(r"\d+'.*", token):
            raise NetlistError(f"expected a name, found '{token}'")
        return token

    take("module")
    module = take_name()
    ports = []
    take("(")
    while True:
        ports.append(take_name())
        token = take()
        if token == ")":
            break
        if token != ",":
            raise NetlistError(f"expected ',' in the port list, found '{token}'")
    take(";")

    directions = {}
    wires = set()
    assigns = []
    instances = []
    while True:
        token = take()
        if token == "endmodule":
            break
        if token in ("input", "output", "wire"):
            if tokens[position] == "[":
                raise NetlistError("vectors must be split into single bits before conversion")
            name = take_name()
            take(";")
            if token == "wire":
                wires.add(name)
            else:
                directions[name] = token
                wires.add(name)
        elif token == "assign":
            left = take_name()
            take("=")
            right = take()
            if right in "().,;=":
                raise NetlistError(f"assign to {left} has no source")
            take(";")
            assigns.append((left, right))
        elif token in "().,;=" or re.fullmatch(r"\d+'.*", token):
            raise NetlistError(f"unexpected '{token}'")
        else:
            cell = token
            name = take_name()
            take("(")
            connections = {}
            if tokens[position] == ")":
                take(")")
            else:
                while True:
                    take(".")
                    pin = take_name()
                    take("(")
                    if tokens[position] == ")":
                        net = None
                    else:
                        net = take()
                        if net in "().,;=":
                            raise NetlistError(f"{name}.{pin} has no net")
                    take(")")
                    if pin in connections:
                        raise NetlistError(f"{name}.{pin} is connected twice")
                    if net is not None:
                        connections[pin] = net
                    token = take()
                    if token == ")":
                        break
                    if token != ",":
                        raise NetlistError(f"expected ',' in {name}, found '{token}'")
            take(";")
            instances.append((cell, name, connections))
    if position != len(tokens):
        raise NetlistError("text after endmodule")
    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return module, ports, directions, wires, assigns, instances


# NAMES
def spice_port_name(verilog_name):
    """code[3] becomes code3, a scalar keeps its name."""
    match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]", verilog_name)
    if match:
        return match.group(1) + match.group(2)
    if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", verilog_name):
        return verilog_name
    raise NetlistError(f"port {verilog_name} has no SPICE name")


def spice_net_name(verilog_name):
    return "n" + re.sub(r"[^A-Za-z0-9_]", "_", verilog_name)


def wrap(fields, first):
    lines = []
    line = first
    for field in fields:
        if len(line) + 1 + len(field) > LINE_WIDTH:
            lines.append(line)
            line = "+"
        line += " " + field
    lines.append(line)
    return lines


# CONVERSION
def wire_loads(pin_nodes, port_outputs):
    """Load count of each node: cell inputs on it, and one more where an output port leaves the block."""
    loads = {}
    for node, is_output in pin_nodes:
        if not is_output:
            loads[node] = loads.get(node, 0) + 1
    for node in port_outputs:
        loads[node] = loads.get(node, 0) + 1
    return loads


def convert(verilog_text, kit_pins, kit_outputs, port_order, subckt, title, wire_ff_per_load=None):
    module, ports, directions, wires, assigns, instances = parse_verilog(verilog_text)
    if module != subckt:
        raise NetlistError(f"the netlist holds {module}, not {subckt}")

    # Ports
    port_names = {port: spice_port_name(port) for port in ports}
    if len(set(port_names.values())) != len(port_names):
        raise NetlistError("two ports map to one SPICE name")
    supplies = sorted(set(SUPPLY_PINS.values()))
    expected = [name for name in port_order if name not in supplies]
    if sorted(expected) != sorted(port_names.values()):
        missing = sorted(set(expected) - set(port_names.values()))
        extra = sorted(set(port_names.values()) - set(expected))
        raise NetlistError(f"ports differ from the reference: missing {missing}, extra {extra}")
    for supply in supplies:
        if supply not in port_order:
            raise NetlistError(f"the reference port order has no {supply}")

    # An assign only renames an internal net, because two ports on one net would need a buffer.
    alias = {}

    def root(net):
        while net in alias:
            net = alias[net]
        return net

    for left, right in assigns:
        if re.fullmatch(r"\d+'.*", right):
            raise NetlistError(f"constant assign to {left}: tie it with a kit cell")
        for net in (left, right):
            if net not in wires:
                raise NetlistError(f"assign uses undeclared net {net}")
        a, b = root(left), root(right)
        if a == b:
            continue
        if a in port_names and b in port_names:
            raise NetlistError(f"ports {a} and {b} share a net")
        if a in port_names:
            alias[b] = a
        else:
            alias[a] = b

    net_names = {}
    used = set(port_names.values()) | set(supplies)

    def node(net):
        net = root(net)
        if net in port_names:
            return port_names[net]
        if net not in net_names:
            name = spice_net_name(net)
            if name in used:
                raise NetlistError(f"net {net} collides with another SPICE name")
            used.add(name)
            net_names[net] = name
        return net_names[net]

    # Instances
    body = []
    driven = {}
    pin_nodes = []
    instance_names = set()
    for cell, name, connections in instances:
        if not cell.startswith(CELL_PREFIX):
            raise NetlistError(f"{name} is a {cell}, not a kit cell")
        if cell not in kit_pins:
            raise NetlistError(f"{cell} is not in the kit SPICE library")
        pins = kit_pins[cell]
        outputs = kit_outputs.get(cell)
        if outputs is None:
            raise NetlistError(f"{cell} is not in the Liberty file")
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if instance.lower() in instance_names:
            raise NetlistError(f"instance {name} collides with another")
        instance_names.add(instance.lower())
        for pin in connections:
            if pin not in pins or pin in SUPPLY_PINS:
                raise NetlistError(f"{name} connects {pin}, which {cell} has no signal pin of")
        fields = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                fields.append(SUPPLY_PINS[pin])
            elif pin in connections:
                net = connections[pin]
                if re.fullmatch(r"\d+'.*", net):
                    raise NetlistError(f"{name}.{pin} is tied to a constant: tie it with a kit cell")
                if net not in wires:
                    raise NetlistError(f"{name}.{pin} uses undeclared net {net}")
                spice = node(net)
                pin_nodes.append((spice, pin in outputs))
                if pin in outputs:
                    if spice in driven:
                        raise NetlistError(f"{spice} is driven by {driven[spice]} and {name}")
                    driven[spice] = name
                fields.append(spice)
            elif pin in outputs:
                fields.append(f"{instance}_{pin}_open")
            else:
                raise NetlistError(f"input {name}.{pin} is not connected")
        body.extend(wrap(fields + [cell], instance))

    for port, direction in directions.items():
        if direction == "output" and port_names[port] not in driven:
            raise NetlistError(f"output {port} is not driven")

    lines = [f"* {title}", ""]
    lines.extend(wrap(port_order, f".subckt {subckt}"))
    lines.append("")
    lines.extend(body)
    if wire_ff_per_load is not None:
        if not wire_ff_per_load > 0:
            raise NetlistError("the wire estimate must be a positive capacitance per load")
        port_outputs = [port_names[port] for port, direction in directions.items() if direction == "output"]
        loads = wire_loads(pin_nodes, port_outputs)
        lines.append("")
        lines.append(f"* wire estimates, {wire_ff_per_load:g} fF per load")
        for spice in sorted(loads):
            lines.append(f"Cw_{spice} {spice} VSS {loads[spice] * wire_ff_per_load:.4g}f")
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n", len(instances)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a Yosys netlist of kit cells into a SPICE subcircuit.")
    parser.add_argument("verilog", help="flat gate-level netlist from Yosys")
    parser.add_argument("reference", help="SPICE file whose subcircuit gives the port order")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--subckt", default="redac_logic")
    parser.add_argument("--title", required=True, help="first line of the generated file")
    parser.add_argument("--wire-ff-per-load", type=float, help="add a wire estimate to each net, in fF per load")
    args = parser.parse_args(argv)

    try:
        with open(args.verilog) as handle:
            verilog_text = handle.read()
        with open(args.reference) as handle:
            reference = read_subckt_pins(handle.read())
        with open(args.kit_spice) as handle:
            kit_pins = read_subckt_pins(handle.read())
        with open(args.liberty) as handle:
            kit_outputs = read_liberty_outputs(handle.read())
        if args.subckt not in reference:
            raise NetlistError(f"{args.reference} defines no {args.subckt}")
        text, count = convert(verilog_text, kit_pins, kit_outputs, reference[args.subckt], args.subckt, args.title,
                              args.wire_ff_per_load)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"cells = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
