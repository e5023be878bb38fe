import dataclasses
import math
import re

# DEVICE KINDS
TERMINALS = {
    "nhv": ("d", "g", "s", "b"),
    "phv": ("d", "g", "s", "b"),
    "rpoly": ("plus", "minus", "body"),
    "cmim": ("top", "bottom"),
    "pnp": ("c", "b", "e"),
}
MOS = ("nhv", "phv")
# Kinds that take stack=, devices in series: a MOS from its source end, a resistor from its plus end. The chain's
# two ends are the two terminals named here, and the other terminals are shared.
STACKABLE = {"nhv": ("s", "d"), "phv": ("s", "d"), "rpoly": ("plus", "minus")}


class TopologyError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Size:
    """A device size in um, written by name in the kit-neutral netlist and by value in a kit's."""
    symbol: str
    value: float = None

    def __str__(self):
        return f"{{{self.symbol}}}"


@dataclasses.dataclass(frozen=True)
class Unit:
    """A device of one kind and size; a stacked unit is stack devices in series, its depth a size of its own."""
    kind: str
    w: float
    l: float             # of each device of the stack, um
    stack: int = 1
    name: str = "unit"   # stem of the size names in the kit-neutral netlist
    stacked: bool = False

    def __post_init__(self):
        if self.kind not in TERMINALS:
            raise TopologyError(f"unit {self.name}: unknown device kind {self.kind}")
        if self.stacked and self.kind not in STACKABLE:
            raise TopologyError(f"unit {self.name}: a {self.kind} cannot be stacked")
        if self.stack < 1 or self.stack > 1 and not self.stacked:
            raise TopologyError(f"unit {self.name}: a stack of {self.stack} needs stacked=True")

    @property
    def device(self):
        return (self.kind, self.w, self.l)

    @property
    def sizes(self):
        sizes = {"w": Size(f"{self.name}_w", self.w), "l": Size(f"{self.name}_l", self.l)}
        if self.stacked:
            sizes["stack"] = Size(f"{self.name}_stack", self.stack)
        return sizes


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
        # SPICE folds case, so two nets that differ only in case would be one net in the simulator
        known = {net.lower(): net for net in (*self.ports, *(net for element in self.elements for net in element.nets))}
        for net in nets:
            if known.get(net.lower(), net) != net:
                raise TopologyError(f"{self.name}: x{name} names net {net} beside {known[net.lower()]}")
        self.elements.append(Element(name, tuple(nets), master, params))


@dataclasses.dataclass
class Circuit:
    top: str
    subckts: dict = dataclasses.field(default_factory=dict)   # in the order written, top last

    def add(self, subckt):
        self.subckts[subckt.name] = subckt
        return subckt

    def flat(self, sizes=None, name=None, prefix="", nets=None):
        """Devices of the cell as (path, kind, {terminal: net}, params), with nets named from the top cell and stacks
        written out; named sizes without a value are taken from sizes."""
        subckt = self.subckts[name or self.top]
        mapping = dict(zip(subckt.ports, nets or subckt.ports))
        devices = []
        for element in subckt.elements:
            if element.master in TERMINALS:
                for device, device_nets, params in devices_of(element, sizes or {}, subckt):
                    connected = (mapping.get(net, f"{prefix}{net}") for net in device_nets)
                    devices.append((prefix + device, element.master, dict(zip(TERMINALS[element.master], connected)), params))
            elif element.master in self.subckts:
                connected = tuple(mapping.get(net, f"{prefix}{net}") for net in element.nets)
                devices += self.flat(sizes, element.master, f"{prefix}{element.name}/", connected)
            else:
                raise TopologyError(f"{subckt.name}: x{element.name} uses unknown {element.master}")
        return devices


def devices_of(element, sizes, subckt):
    """(name, nets, params) of each device that a device element of subckt stands for: one, or a stack written out."""
    where = f"{subckt.name}: x{element.name}"
    if len(element.nets) != len(TERMINALS[element.master]):
        raise TopologyError(f"{where} has {len(element.nets)} terminals, a {element.master} has {len(TERMINALS[element.master])}")
    params = dict(element.params)
    if "stack" not in params:
        return [(element.name, element.nets, params)]
    if element.master not in STACKABLE:
        raise TopologyError(f"{where}: a {element.master} cannot be stacked")
    count = _value(params.pop("stack"), sizes, where)
    if count != int(count):
        raise TopologyError(f"{where}: a stack of {count} devices")
    terminals = TERMINALS[element.master]
    nets = dict(zip(terminals, element.nets))
    first, last = (terminals.index(end) for end in STACKABLE[element.master])
    start, end = element.nets[first], element.nets[last]

    # A stack whose two ends are one net is a dummy, shorted along its length as it is drawn.
    inner = [end if end == start else f"{element.name}_{k}" for k in range(1, int(count))]
    taken = {net for other in subckt.elements for net in other.nets} | set(subckt.ports)
    if end != start and taken & set(inner):
        raise TopologyError(f"{where}: the stack's inner node {sorted(taken & set(inner))[0]} is a net of {subckt.name}")
    nodes = [start, *inner, end]
    devices = []
    for k in range(int(count)):
        nets[terminals[first]], nets[terminals[last]] = nodes[k], nodes[k + 1]
        devices.append((f"{element.name}_{k + 1}", tuple(nets[terminal] for terminal in terminals), params))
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


def _emitter(values, where):
    """Emitter area (m2) and perimeter (m) of a bipolar device whose model takes them, from its w and l in um."""
    if set(values) != {"w", "l"}:
        raise TopologyError(f"{where}: a bipolar device takes w and l, not {', '.join(sorted(values)) or 'nothing'}")
    w, l = values["w"], values["l"]
    return {"a": f"{_number(w * l)}p", "p": f"{_number(2 * (w + l))}u"}


def kit_netlist(circuit, kit, title, sizes=None):
    """The circuit in the kit's device names and units, with named sizes taken from sizes."""
    sizes = sizes or {}
    lines = [f"* {title} ({kit.NAME})"]
    for subckt in circuit.subckts.values():
        lines.append(f".subckt {subckt.name} {' '.join(subckt.ports)}")
        for element in subckt.elements:
            if element.master in TERMINALS:
                if element.master not in kit.DEVICES:
                    raise TopologyError(f"{subckt.name}: kit {kit.NAME} has no device kind {element.master}")
                device = kit.DEVICES[element.master]
                for name, nets, params in devices_of(element, sizes, subckt):
                    values = {key: _value(value, sizes, f"{subckt.name}: x{name}") for key, value in params.items()}
                    for key, fixed in device.fixed:
                        if key in values and not math.isclose(values.pop(key), fixed):
                            raise TopologyError(f"{subckt.name}: x{name} is a {device.model}, whose {key} is {fixed:g} only")
                    if device.emitter:
                        values = _emitter(values, f"{subckt.name}: x{name}")
                    else:
                        values = {key: f"{_number(value)}{kit.SIZE_SUFFIX}" for key, value in values.items()}
                    lines.append(Element(name, nets, device.model).line(params=values))
            else:
                lines.append(element.line())
        lines.append(".ends")
    return "\n".join(lines) + "\n"
