"""Kit-neutral circuits and the kit netlists written from them."""

import dataclasses
import re

KINDS = {"nhv", "phv", "rpoly", "cmim", "pnp"}
MOS_TERMINALS = ("d", "g", "s", "b")


class TopologyError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Size:
    """A device size in um, written by name in the kit-neutral netlist and by value in a kit's."""
    symbol: str
    value: float = None

    def __str__(self):
        return f"{{{self.symbol}}}"


@dataclasses.dataclass
class Element:
    name: str            # without the leading x
    nets: tuple
    master: str          # a device kind or a subcircuit name
    params: dict = dataclasses.field(default_factory=dict)

    def line(self, master=None, params=None):
        params = self.params if params is None else params
        words = [f"x{self.name}", *self.nets, master or self.master, *(f"{key}={value}" for key, value in params.items())]
        return " ".join(words)


@dataclasses.dataclass
class Subckt:
    name: str
    ports: tuple
    elements: list = dataclasses.field(default_factory=list)

    def add(self, name, nets, master, **params):
        if any(element.name == name for element in self.elements):
            raise TopologyError(f"{self.name}: element x{name} twice")
        self.elements.append(Element(name, tuple(nets), master, params))


@dataclasses.dataclass
class Circuit:
    top: str
    subckts: dict = dataclasses.field(default_factory=dict)   # in the order written, top last

    def add(self, subckt):
        self.subckts[subckt.name] = subckt
        return subckt

    def flat(self, name=None, prefix="", nets=None):
        """Devices of the cell as (path, kind, {terminal: net}, params), with nets named from the top cell."""
        subckt = self.subckts[name or self.top]
        mapping = dict(zip(subckt.ports, nets or subckt.ports))
        devices = []
        for element in subckt.elements:
            connected = tuple(mapping.get(net, f"{prefix}{net}") for net in element.nets)
            if element.master in KINDS:
                devices.append((prefix + element.name, element.master, dict(zip(MOS_TERMINALS, connected)), element.params))
            elif element.master in self.subckts:
                devices += self.flat(element.master, f"{prefix}{element.name}/", connected)
            else:
                raise TopologyError(f"{subckt.name}: x{element.name} uses unknown {element.master}")
        return devices


def _number(value):
    return f"{value:g}"


def neutral(circuit, title):
    """Kit-neutral SPICE of the circuit, sizes in um."""
    lines = [f"* {title}"]
    for subckt in circuit.subckts.values():
        lines.append(f".subckt {subckt.name} {' '.join(subckt.ports)}")
        for element in subckt.elements:
            lines.append(element.line(params={key: str(value) for key, value in element.params.items()}))
        lines.append(".ends")
    return "\n".join(lines) + "\n"


# KIT NETLISTS

_SYMBOL = re.compile(r"^\{([A-Za-z_][A-Za-z0-9_]*)\}$")


def _size(text, number):
    match = _SYMBOL.match(text)
    if match:
        return Size(match.group(1))
    try:
        return float(text)
    except ValueError:
        raise TopologyError(f"line {number}: size '{text}' is neither a number nor {{name}}") from None


def parse(text):
    """Read kit-neutral SPICE back into a Circuit; the last subcircuit is the top cell."""
    circuit, current = None, None
    lines = [line.strip() for line in text.splitlines()]
    for number, line in enumerate(lines, 1):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise TopologyError(f"line {number}: .subckt inside .subckt or without a name")
            current = Subckt(words[1], tuple(words[2:]))
        elif head == ".ends":
            if current is None:
                raise TopologyError(f"line {number}: .ends without .subckt")
            circuit = circuit or Circuit(current.name)
            circuit.add(current)
            circuit.top = current.name
            current = None
        elif head.startswith("x"):
            if current is None:
                raise TopologyError(f"line {number}: element outside a subcircuit")
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(positional) < 2:
                raise TopologyError(f"line {number}: element without nets or master")
            current.add(words[0][1:], positional[:-1], positional[-1], **{key: _size(value, number) for key, value in params.items()})
        else:
            raise TopologyError(f"line {number}: cannot read '{line}'")
    if current is not None:
        raise TopologyError("last .subckt has no .ends")
    if circuit is None:
        raise TopologyError("no subcircuit")
    return circuit


def _value(value, sizes, where):
    if isinstance(value, Size):
        if value.symbol in sizes:
            value = sizes[value.symbol]
        elif value.value is not None:
            value = value.value
        else:
            raise TopologyError(f"{where}: no size given for {{{value.symbol}}}")
    if not isinstance(value, (int, float)) or value <= 0:
        raise TopologyError(f"{where}: size {value} is not a positive number")
    return value


def kit_netlist(circuit, kit, title, sizes=None):
    """The circuit in the kit's device names and units, with named sizes taken from sizes."""
    sizes = sizes or {}
    lines = [f"* {title} ({kit.NAME})"]
    for subckt in circuit.subckts.values():
        lines.append(f".subckt {subckt.name} {' '.join(subckt.ports)}")
        for element in subckt.elements:
            if element.master in KINDS:
                if element.master not in kit.DEVICES:
                    raise TopologyError(f"{subckt.name}: kit {kit.NAME} has no device kind {element.master}")
                if element.master in ("nhv", "phv") and len(element.nets) != 4:
                    raise TopologyError(f"{subckt.name}: x{element.name} has {len(element.nets)} terminals, a MOS has 4")
                params = {key: f"{_number(_value(value, sizes, f'{subckt.name}: x{element.name}'))}{kit.SIZE_SUFFIX}"
                          for key, value in element.params.items()}
                lines.append(element.line(kit.DEVICES[element.master].model, params))
            else:
                lines.append(element.line())
        lines.append(".ends")
    return "\n".join(lines) + "\n"
