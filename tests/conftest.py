import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fieldsense import studies, tech  # noqa: E402

KITS = sorted(tech.KITS)

# Metal stack of each kit from the local interconnect up to metal 2, lowest first, and each label layer with its metal
ROUTING = {
    "sky130": ([(67, 20), (67, 44), (68, 20), (68, 44), (69, 20)], {(68, 5): (68, 20), (69, 5): (69, 20)}),
    "sg13g2": ([(8, 0), (19, 0), (10, 0)], {(8, 25): (8, 0), (10, 25): (10, 0)}),
}


@pytest.fixture(params=KITS)
def kit(request):
    return tech.load(request.param)


def built(kit, *parts):
    """A file of make's build; a missing one fails the test that needs it."""
    path = ROOT / "build" / kit.NAME / Path(*parts)
    assert path.is_file(), f"{path} is missing: run make first"
    return path


def run_bench(name, header, folder, figures):
    """The named figures that benches/NAME.sp prints once each, with header lines put after its title line."""
    title, *rest = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    (Path(folder) / f"{name}.sp").write_text("\n".join([title, *header, *rest]) + "\n")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0 and "error" not in result.stdout.lower(), result.stdout[-2000:] + result.stderr[-2000:]
    return {figure: studies.printed(result.stdout, figure) for figure in figures}


def connect_metals(layout, top, routing, labels):
    """Extract the nets of top over a metal stack (lowest first), each label layer joined to its metal; returns the
    extractor and its layers by GDS pair."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {pair: extractor.make_layer(layout.layer(*pair), f"{pair[0]}_{pair[1]}") for pair in routing}
    for lower, upper in zip(routing, routing[1:]):
        extractor.connect(layers[lower], layers[upper])
    for layer in layers.values():
        extractor.connect(layer)
    for text, metal in labels.items():
        extractor.connect(layers[metal], extractor.make_text_layer(layout.layer(*text), f"text_{text[0]}_{text[1]}"))
    extractor.extract_netlist()
    return extractor, layers
