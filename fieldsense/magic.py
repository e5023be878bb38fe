from pathlib import Path

import laygo2.interface.magic
from laygo2.object.database import Design, Library

from . import batch
from .batch import DONE, BatchError


class MagicError(BatchError):
    pass


def run(magicrc, script, folder, stem):
    """Run script in batch Magic inside folder; a Tcl error fails the run as well."""
    if not Path(magicrc).is_file():
        raise MagicError(f"no Magic start-up file {magicrc}")
    text = script + f'\nputs "{DONE}"\nquit -noprompt\n'
    output = batch.run("Magic", ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc)], text, folder, stem, "tcl")
    bad = [line for line in output.splitlines() if line.startswith("Error") or "invalid command" in line]
    if bad:
        raise MagicError(f"Magic failed on {Path(folder) / stem}.tcl: {bad[:3]}")
    return output


def ordered(canvas):
    """A copy of the design with shapes before vias and pins last, so each contact is painted over its wires."""
    source = canvas.design
    design = Design(name=source.name, libname=source.libname)
    rank = {"Rect": 0, "VirtualInstance": 1, "Instance": 2, "Pin": 3}
    for element in sorted(source.elements.values(), key=lambda element: rank[type(element).__name__]):
        design.append(element)
    return design


def export(canvas, magicrc, folder, devices):
    """Write the canvas as a Magic cell through laygo2 and stream it to folder/NAME.gds."""
    library = Library(name=canvas.kit.LIBNAME)
    library.append(ordered(canvas))
    body = laygo2.interface.magic.export(library, cellname=canvas.name, libpath=str(folder / "mag"), scale=0.001,
                                         tech_library=canvas.kit.PDK)
    cell = f"{canvas.kit.LIBNAME}_{canvas.name}"
    gds = (folder / f"{canvas.name}.gds").resolve()
    (folder / "mag" / canvas.kit.LIBNAME).mkdir(parents=True, exist_ok=True)
    script = "\n".join([
        f"addpath {Path(devices).resolve()}",
        "units microns",
        "snap internal",
        body.replace("\nsave\n", "\n"),
        f"load {cell}",
        f"cellname rename {cell} {canvas.name}",
        "select top cell",
        f"save {canvas.name}",
        f"gds write {gds}",
    ])
    run(magicrc, script, folder, canvas.name)
    if not gds.is_file():
        raise MagicError(f"Magic wrote no {gds}")
    return gds
