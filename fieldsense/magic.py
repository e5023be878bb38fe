"""Batch Magic: device generation, laygo2 export and stream-out."""

import subprocess
from pathlib import Path

import laygo2.interface.magic
from laygo2.object.database import Design, Library

DONE = "FIELDSENSE MAGIC DONE"
TIMEOUT = 900  # s


class MagicError(RuntimeError):
    pass


def run(magicrc, script, folder, stem):
    """Run script in batch Magic inside folder; any Tcl error or a missing end marker fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(magicrc).is_file():
        raise MagicError(f"no Magic start-up file {magicrc}")
    path = folder / f"{stem}.tcl"
    path.write_text(script + f"\nputs \"{DONE}\"\nquit -noprompt\n")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), path.name], cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MagicError("magic is not installed") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"Magic ran past {TIMEOUT} s on {path}") from None
    output = result.stdout + result.stderr
    (folder / f"{stem}.log").write_text(output)
    bad = [line for line in output.splitlines() if line.startswith("Error") or "invalid command" in line]
    if result.returncode or bad or DONE not in output:
        raise MagicError(f"Magic failed on {path}: {(bad or output.splitlines()[-3:])}")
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
                                         tech_library="sky130A")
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
