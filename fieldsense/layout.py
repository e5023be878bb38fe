import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import NativeInstanceTemplate, UserDefinedTemplate


class LayoutError(RuntimeError):
    pass


def _xy(box):
    return np.array([[box[0], box[1]], [box[2], box[3]]])


def stack(kit, lower, upper):
    """The pair of adjacent metals (lower first) that one via joins."""
    metals = kit.METALS
    if metals.index(upper) < metals.index(lower):
        lower, upper = upper, lower
    if metals.index(upper) - metals.index(lower) != 1:
        raise LayoutError(f"no single via from {lower} to {upper}")
    return lower, upper


def via_shapes(kit, lower, upper):
    return [(layer, (-half, -half, half, half)) for layer, half in kit.VIAS[(lower, upper)]]


def _snap(value, grid):
    if value % grid:
        raise LayoutError(f"{value} nm is off the {grid} nm grid")
    return value


class Canvas:
    """One cell under construction. Coordinates are integer nm; every placement and wire is on a laygo2 grid."""

    def __init__(self, kit, name):
        self.kit = kit
        self.name = name
        self.design = Design(name=name, libname=kit.LIBNAME)
        self.templates = {}
        self.count = 0
        pitch = kit.PLACEMENT_PITCH
        self.placement = PlacementGrid(name="placement", vgrid=OneDimGrid(name="x", scope=[0, pitch], elements=[0]),
                                       hgrid=OneDimGrid(name="y", scope=[0, pitch], elements=[0]))
        self.vias = {}

    def _name(self, stem):
        self.count += 1
        return f"{stem}{self.count}"

    # INSTANCES

    def template(self, abstract):
        if abstract.cell not in self.templates:
            pins = {name: Pin(xy=_xy(box), layer=[layer, "pin"], netname=name) for name, (layer, box) in abstract.pins.items()}
            cell = abstract.cell[len(self.kit.LIBNAME) + 1:]
            self.templates[abstract.cell] = NativeInstanceTemplate(libname=self.kit.LIBNAME, cellname=cell, bbox=_xy(abstract.bbox), pins=pins)
        return self.templates[abstract.cell]

    def place(self, abstract, name, x, y):
        """Place the abstract with its origin at (x, y); returns the instance with pins in cell coordinates."""
        pitch = self.kit.PLACEMENT_PITCH
        if x % pitch or y % pitch:
            raise LayoutError(f"{name} at ({x}, {y}) is off the {pitch} nm placement grid")
        instance = self.template(abstract).generate(name=name)
        self.design.place(instance, self.placement, [x // pitch, y // pitch])
        return instance

    # SHAPES

    def rect(self, layer, box):
        grid = self.kit.GRID
        box = tuple(_snap(int(value), grid) for value in box)
        if box[0] >= box[2] or box[1] >= box[3]:
            raise LayoutError(f"empty {layer} rectangle {box}")
        rect = Rect(xy=_xy(box), layer=[layer, "drawing"], name=self._name("R"))
        self.design.append(rect)
        return rect

    def pin(self, net, layer, box):
        """A port: a labelled shape on metal in the top cell."""
        pin = Pin(xy=_xy(box), layer=[layer, "pin"], netname=net, name=net)
        self.design.append(pin)
        return pin

    # ROUTING

    def via_template(self, lower, upper):
        key = (lower, upper)
        if key not in self.vias:
            shapes = via_shapes(self.kit, lower, upper)

            def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
                elements = {f"{layer}{index}": Rect(xy=_xy(box), layer=[layer, "drawing"]) for index, (layer, box) in enumerate(shapes)}
                return VirtualInstance(xy=np.array([0, 0]), libname=self.kit.LIBNAME, cellname=f"via_{lower}_{upper}",
                                       native_elements=elements, transform=transform, name=name)

            def bbox(params=None):
                return _xy((min(box[0] for _, box in shapes), min(box[1] for _, box in shapes),
                            max(box[2] for _, box in shapes), max(box[3] for _, box in shapes)))

            self.vias[key] = UserDefinedTemplate(bbox_func=bbox, pins_func=lambda params=None: {}, generate_func=generate,
                                                 name=f"via_{lower}_{upper}")
        return self.vias[key]

    def grid(self, vertical, horizontal, xs, ys):
        """A routing grid with vertical tracks on the layer vertical at xs and horizontal ones on horizontal at ys."""
        kit = self.kit
        xs, ys = sorted(set(xs)), sorted(set(ys))
        span = max(xs + ys) + 1
        via = self.via_template(*stack(kit, vertical, horizontal))
        width_v, width_h = kit.WIRE[vertical], kit.WIRE[horizontal]
        return RoutingGrid(
            name=f"{vertical}_{horizontal}",
            vgrid=OneDimGrid(name="x", scope=[0, span], elements=xs),
            hgrid=OneDimGrid(name="y", scope=[0, span], elements=ys),
            vwidth=CircularMapping([width_v] * len(xs)), hwidth=CircularMapping([width_h] * len(ys)),
            vextension=CircularMapping([width_v // 2] * len(xs)), hextension=CircularMapping([width_h // 2] * len(ys)),
            vlayer=CircularMapping([[vertical, "drawing"]] * len(xs), dtype=object),
            hlayer=CircularMapping([[horizontal, "drawing"]] * len(ys), dtype=object),
            pin_vlayer=CircularMapping([[vertical, "pin"]] * len(xs), dtype=object),
            pin_hlayer=CircularMapping([[horizontal, "pin"]] * len(ys), dtype=object),
            viamap=CircularMappingArray(elements=np.array([[via] * len(ys)] * len(xs), dtype=object), dtype=object),
            primary_grid="horizontal")

    def route(self, grid, points, vias):
        """Route through points (in nm, all on grid tracks); vias[i] places a via at point i."""
        index = []
        for x, y in points:
            m, n = grid.vgrid.phy2abs[x], grid.hgrid.phy2abs[y]
            if m is None or n is None:
                raise LayoutError(f"({x}, {y}) is not on a track of grid {grid.name}")
            index.append([m, n])
        made = grid.route(mn=index, via_tag=list(vias))
        for element in made if isinstance(made, list) else [made]:
            if element.name is None:
                element.name = self._name("W")
            self.design.append(element)
        return made

