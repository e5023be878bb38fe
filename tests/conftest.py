import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fieldsense import tech  # noqa: E402

KITS = sorted(tech.KITS)


@pytest.fixture(params=KITS)
def kit(request):
    return tech.load(request.param)


def built(kit, *parts):
    """A file of make's build; a missing one fails the test that needs it."""
    path = ROOT / "build" / kit.NAME / Path(*parts)
    assert path.is_file(), f"{path} is missing: run make first"
    return path
