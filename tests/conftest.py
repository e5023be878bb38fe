import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fieldsense import studies, tech  # noqa: E402

KITS = sorted(tech.KITS)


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
