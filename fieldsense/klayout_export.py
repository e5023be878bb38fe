import os
from pathlib import Path

import klayout.db as db
import numpy as np

from . import batch
from .batch import DONE, BatchError

DBU = 0.001    # um, so that laygo2's integer coordinates are nm


class KLayoutError(BatchError):
    pass


def run(script, folder, stem, klayout_path):
    """Run a Python script in batch KLayout inside folder, with KLAYOUT_PATH at klayout_path."""
    # The kit's PCell library writes fixed-name module files to the temp folder, so two runs at once would collide.
    environment = {**os.environ, "KLAYOUT_PATH": str(klayout_path), "TMPDIR": str(Path(folder).resolve())}
    return batch.run("KLayout", ["klayout", "-zz", "-r"], script + f"\nprint({DONE!r})\n", folder, stem, "py", environment)


# ASSEMBLY

def _box(xy, hextension=0, vextension=0, offset=(0, 0)):
    (x0, y0), (x1, y1) = np.sort(np.asarray(xy, dtype=float), axis=0)
    return db.Box(int(round(x0 - hextension + offset[0])), int(round(y0 - vextension + offset[1])),
                  int(round(x1 + hextension + offset[0])), int(round(y1 + vextension + offset[1])))


class Assembly:
    """One top cell in a fresh layout; layers are named by the kit and looked up in kit.LAYERS."""

    def __init__(self, kit, name):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.indexes = {}

    def layer(self, name):
        if name not in self.indexes:
            if name not in self.kit.LAYERS:
                raise KLayoutError(f"kit {self.kit.NAME} has no GDS layer for {name}")
            number, datatype = self.kit.LAYERS[name]
            self.indexes[name] = self.layout.layer(number, datatype)
        return self.indexes[name]

    def rect(self, layer, box):
        self.top.shapes(self.layer(layer)).insert(box)

    def device(self, cellname, path):
        """The device cell cellname, read from its own GDS on first use."""
        cell = self.layout.cell(cellname)
        if cell is None:
            if not Path(path).is_file():
                raise KLayoutError(f"device cell {cellname} has no GDS {path}")
            self.layout.read(str(path))
            cell = self.layout.cell(cellname)
            if cell is None:
                raise KLayoutError(f"{path} holds no cell {cellname}")
        return cell

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def export(canvas, folder, devices):
    """Assemble the canvas as cell canvas.name in folder/NAME.gds from its shapes, vias, pins and device cells."""
    kit = canvas.kit
    assembly = Assembly(kit, canvas.name)
    for element in canvas.design.elements.values():
        kind = type(element).__name__
        if kind == "Rect":
            assembly.rect(element.layer[0], _box(element.xy, element.hextension or 0, element.vextension or 0))
        elif kind == "VirtualInstance":
            if element.transform != "R0" or element.shape is not None:
                raise KLayoutError(f"{canvas.name}: via {element.name} is arrayed or turned")
            for shape in element.native_elements.values():
                assembly.rect(shape.layer[0], _box(shape.xy, shape.hextension or 0, shape.vextension or 0, element.xy))
        elif kind == "Instance":
            if element.transform != "R0" or element.shape is not None:
                raise KLayoutError(f"{canvas.name}: instance {element.name} is arrayed or turned; devices are placed R0 only")
            cellname = f"{element.libname}_{element.cellname}"
            cell = assembly.device(cellname, Path(devices) / f"{cellname}.gds")
            x, y = (int(value) for value in element.xy)
            assembly.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
        elif kind == "Pin":
            layer = element.layer[0]
            box = _box(element.xy)
            assembly.rect(layer, box)
            assembly.rect(f"{layer}.pin", box)
            label = db.Text(element.netname, db.Trans(box.center().x, box.center().y))
            assembly.top.shapes(assembly.layer(f"{layer}.text")).insert(label)
        else:
            raise KLayoutError(f"{canvas.name}: cannot export a {kind}")
    return assembly.write(Path(folder) / f"{canvas.name}.gds")
