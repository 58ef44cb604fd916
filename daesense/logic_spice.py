"""Gate-level Verilog of the controller as a SPICE netlist of the kit's standard cells."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Supply pins of sky130_fd_sc_hd cells, and the subcircuit ports that they join
POWER_PINS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
ALWAYS_ON = "vpwr_on"

# The kit's cell netlists carry no junction geometry. Each MOS gets a drain and a source of this
# length beyond the gate, the estimate that the project's own schematics use.
DIFFUSION_UM = 0.29

MOS_MODEL = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_")
KEPT_MODEL = re.compile(r"^sky130_fd_pr__(res_|diode_)")


class NetlistError(ValueError):
    pass


@dataclass
class Port:
    name: str
    direction: str
    bits: list


@dataclass
class Instance:
    cell: str
    name: str
    # pin name to the list of net bits, least significant first
    pins: dict


@dataclass
class Module:
    name: str
    order: list
    ports: dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)


# Verilog

TOKEN = re.compile(
    r"""\s*(?:
        (?P<escaped>\\\S+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<number>[0-9]*'[sS]?[bodhBODH][0-9a-fA-FxXzZ_?]+|[0-9]+)
      | (?P<symbol>[()\[\]{};,.:=])
    )""",
    re.VERBOSE,
)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return tokens
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise NetlistError(f"unexpected text in the netlist: {text[position:position + 30]!r}")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
        position = match.end()


class Parser:
    def __init__(self, text):
        self.tokens = tokenize(text)
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return (None, None)
        return self.tokens[self.index]

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError("the netlist ends inside a module")
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name, found {value!r}")
        return value

    def number(self):
        kind, value = self.take()
        if kind != "number" or "'" in value:
            raise NetlistError(f"expected an index, found {value!r}")
        return int(value)

    def modules(self):
        modules = {}
        while self.peek()[0] is not None:
            self.take("module")
            module = self.module()
            if module.name in modules:
                raise NetlistError(f"module {module.name} is defined twice")
            modules[module.name] = module
        return modules

    def module(self):
        module = Module(self.name(), [])
        if self.peek()[1] == "(":
            self.take("(")
            while self.peek()[1] != ")":
                module.order.append(self.name())
                if self.peek()[1] == ",":
                    self.take(",")
            self.take(")")
        self.take(";")
        while True:
            keyword = self.peek()[1]
            if keyword == "endmodule":
                self.take()
                break
            if keyword in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif keyword == "assign":
                raise NetlistError(f"module {module.name} has an assign; buffer it in synthesis")
            else:
                self.instance(module)
        for name in module.order:
            if name not in module.ports:
                raise NetlistError(f"port {name} of module {module.name} has no direction")
        return module

    def declaration(self, module):
        _, keyword = self.take()
        indices = None
        if self.peek()[1] == "[":
            self.take("[")
            msb = self.number()
            self.take(":")
            lsb = self.number()
            self.take("]")
            step = 1 if lsb <= msb else -1
            indices = sorted(range(lsb, msb + step, step))
        while True:
            name = self.name()
            module.widths[name] = indices
            if keyword != "wire":
                bits = [(name, index) for index in indices] if indices else [(name, None)]
                module.ports[name] = Port(name, keyword, bits)
            if self.peek()[1] == ",":
                self.take(",")
                continue
            self.take(";")
            return

    def instance(self, module):
        cell = self.name()
        name = self.name()
        pins = {}
        self.take("(")
        while self.peek()[1] != ")":
            self.take(".")
            pin = self.name()
            self.take("(")
            bits = self.expression(module) if self.peek()[1] != ")" else []
            self.take(")")
            if pin in pins:
                raise NetlistError(f"pin {pin} of {name} is connected twice")
            pins[pin] = bits
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        module.instances.append(Instance(cell, name, pins))

    def expression(self, module):
        """Net bits of a connection, least significant first."""
        kind, value = self.peek()
        if kind == "number":
            raise NetlistError(f"constant {value} on a cell pin; map it to a tie cell in synthesis")
        if value == "{":
            self.take("{")
            parts = []
            while True:
                parts.append(self.expression(module))
                if self.peek()[1] == ",":
                    self.take(",")
                    continue
                self.take("}")
                break
            return [bit for part in reversed(parts) for bit in part]
        name = self.name()
        if self.peek()[1] == "[":
            self.take("[")
            index = self.number()
            self.take("]")
            return [(name, index)]
        if name not in module.widths:
            raise NetlistError(f"net {name} of module {module.name} is not declared")
        indices = module.widths[name]
        return [(name, index) for index in indices] if indices else [(name, None)]


def parse_verilog(text):
    return Parser(text).modules()


# SPICE

def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the SPICE file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    """Subcircuits of a SPICE file: name to (ports, body lines)."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current[0]} has no .ends")
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            current = (words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def spice_length(text):
    """A kit length such as 420000u in the deck's units (um, under .option scale=1u)."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)u", text)
    if not match:
        raise NetlistError(f"unreadable length {text!r}")
    return float(match.group(1)) * 1e-6


def with_junctions(line, cells=()):
    """A kit device line, with junction geometry added to a MOS. cells are the kit's cell names."""
    words = line.split()
    if not words[0].upper().startswith("X"):
        raise NetlistError(f"unexpected device in a kit cell: {line}")
    names = [word for word in words[1:] if "=" not in word]
    model = names[-1]
    if KEPT_MODEL.match(model) or model in cells:
        return line
    if not MOS_MODEL.match(model) or len(names) != 5:
        raise NetlistError(f"unexpected device in a kit cell: {line}")
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if any(key.lower() in ("ad", "as", "pd", "ps") for key in parameters):
        return line
    if "w" not in parameters:
        raise NetlistError(f"MOS without a width: {line}")
    width = spice_length(parameters["w"])
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return f"{line} ad={area:.5g} as={area:.5g} pd={perimeter:.5g} ps={perimeter:.5g}"


def spice_name(bit):
    name, index = bit
    text = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return text if index is None else f"{text}{index}"


def convert(netlist_text, interfaces_text, kit_text, top, always_on=()):
    """SPICE text of module top and everything below it, on the kit's cells."""
    modules = parse_verilog(netlist_text)
    interfaces = parse_verilog(interfaces_text)
    kit = read_subcircuits(kit_text)
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    for name in always_on:
        if name not in modules:
            raise NetlistError(f"always-on module {name} is not in the netlist")

    # Modules below top, children first
    ordered = []

    def visit(name, path):
        if name in path:
            raise NetlistError(f"module {name} contains itself")
        if name in ordered:
            return
        for instance in modules[name].instances:
            if instance.cell in modules:
                visit(instance.cell, path + [name])
        ordered.append(name)

    visit(top, [])

    def needs_always_on(name):
        return any(
            instance.cell in always_on or (instance.cell in modules and needs_always_on(instance.cell))
            for instance in modules[name].instances
        )

    def supplies(name):
        return ["vpwr", ALWAYS_ON, "vgnd"] if needs_always_on(name) else ["vpwr", "vgnd"]

    def signal_ports(module):
        return [bit for name in module.order for bit in module.ports[name].bits]

    used_cells = set()
    blocks = []
    for name in ordered:
        module = modules[name]
        nets = {}
        for bit in signal_ports(module) + [
            bit for instance in module.instances for bits in instance.pins.values() for bit in bits
        ]:
            text = spice_name(bit)
            if nets.setdefault(text, bit) != bit:
                raise NetlistError(f"nets {nets[text]} and {bit} of {name} would both be {text}")
        ports = [spice_name(bit) for bit in signal_ports(module)] + supplies(name)
        lines = [f".subckt {name} {' '.join(ports)}"]
        for instance in module.instances:
            lines.append(instance_line(instance, modules, interfaces, kit, always_on, supplies,
                                       signal_ports, used_cells))
        lines.append(f".ends {name}")
        blocks.append("\n".join(lines))

    # Kit cells, with the cells that they contain
    cells = []
    pending = sorted(used_cells)
    while pending:
        cell = pending.pop(0)
        if cell in cells:
            continue
        cells.append(cell)
        for line in kit[cell][1]:
            model = [word for word in line.split() if "=" not in word][-1]
            if model in kit and model not in cells:
                pending.append(model)
    kit_blocks = []
    for cell in sorted(cells):
        ports, body = kit[cell]
        lines = [f".subckt {cell} {' '.join(ports)}"]
        lines += [with_junctions(line, kit) for line in body]
        lines.append(".ends")
        kit_blocks.append("\n".join(lines))

    return "\n\n".join(kit_blocks + blocks) + "\n"


def instance_line(instance, modules, interfaces, kit, always_on, supplies, signal_ports, used_cells):
    where = f"instance {instance.name} ({instance.cell})"
    if instance.cell in modules:
        child = modules[instance.cell]
        nodes = []
        for port in child.order:
            bits = instance.pins.get(port)
            if bits is None:
                raise NetlistError(f"{where}: port {port} is not connected")
            if len(bits) != len(child.ports[port].bits):
                raise NetlistError(f"{where}: port {port} has {len(bits)} bits, not {len(child.ports[port].bits)}")
            nodes += [spice_name(bit) for bit in bits]
        for pin in instance.pins:
            if pin not in child.ports:
                raise NetlistError(f"{where}: no port {pin}")
        rails = supplies(instance.cell)
        if instance.cell in always_on:
            nodes += [ALWAYS_ON if rail == "vpwr" else rail for rail in rails]
        else:
            nodes += rails
        return f"X{spice_name((instance.name, None))} {' '.join(nodes)} {instance.cell}"

    if instance.cell not in kit:
        raise NetlistError(f"{where}: the kit's SPICE has no such cell")
    if instance.cell not in interfaces:
        raise NetlistError(f"{where}: the cell interfaces have no such cell")
    interface = interfaces[instance.cell]
    ports = kit[instance.cell][0]
    signals = [port for port in ports if port not in POWER_PINS]
    if sorted(signals) != sorted(interface.order):
        raise NetlistError(f"{where}: the kit's SPICE ports {signals} differ from its Verilog ports {interface.order}")
    for pin in instance.pins:
        if pin not in interface.ports:
            raise NetlistError(f"{where}: no pin {pin}")
    nodes = []
    for port in ports:
        if port in POWER_PINS:
            nodes.append(POWER_PINS[port])
            continue
        bits = instance.pins.get(port, [])
        if len(bits) > 1:
            raise NetlistError(f"{where}: pin {port} has {len(bits)} bits")
        if bits:
            nodes.append(spice_name(bits[0]))
        elif interface.ports[port].direction == "output":
            nodes.append(spice_name((f"{instance.name}_{port}_open", None)))
        else:
            raise NetlistError(f"{where}: input {port} is not connected")
    used_cells.add(instance.cell)
    return f"X{spice_name((instance.name, None))} {' '.join(nodes)} {instance.cell}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="gate-level Verilog")
    parser.add_argument("--interfaces", type=Path, required=True,
                        help="Verilog port declarations of the kit's cells")
    parser.add_argument("--kit", type=Path, required=True, help="the kit's cell SPICE")
    parser.add_argument("--top", required=True)
    parser.add_argument("--always-on", action="append", default=[],
                        help="a module whose cells run from the always-on rail")
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        text = convert(arguments.netlist.read_text(), arguments.interfaces.read_text(),
                       arguments.kit.read_text(), arguments.top, arguments.always_on)
    except (OSError, NetlistError) as error:
        print(f"logic_spice: {error}", file=sys.stderr)
        return 1
    title = f"* {arguments.top} on sky130_fd_sc_hd cells, written by daesense.logic_spice from {arguments.netlist.name}\n\n"
    arguments.output.write_text(title + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
