from pathlib import Path

# Small package trees for tests/test_structure.py, each a file path under the tree's folder with the file's text, or
# None for a link to a file that is not there. Each faulty tree is the clean one with a change or two.
CLEAN = {
    "fieldsense/__init__.py": "",
    "fieldsense/topology.py": "import math\n",
    "fieldsense/sizing.py": "from .topology import Unit\n",
    "fieldsense/cells.py": "from . import sizing, topology\n\n\ndef units():\n    from .tech import common\n",
    "fieldsense/studies.py": "import re\n",
    "fieldsense/tech/__init__.py": "import importlib\n",
    "fieldsense/tech/common.py": "import os\n",
    "fieldsense/tech/kit.py": "from .. import topology\nfrom .common import os\n",
    "fieldsense/channel/__init__.py": "from .. import cells\nfrom . import block\n\nTOP = 'block'\n",
    "fieldsense/channel/block.py": "import fieldsense.sizing\nfrom ..topology import Unit\n",
    "fieldsense/channel/design.py": "from .. import cells\nfrom . import TOP\n\n\n"
                                    "def main():\n    import fieldsense.tech.kit\n",
    # above the channel, as fieldsense/hand.py and fieldsense/matching.py are
    "fieldsense/hand.py": "from . import cells\nfrom .channel import design\n",
    "fieldsense/matching.py": "from . import sizing\n",
}

TWO_CIRCLE = {**CLEAN, "fieldsense/topology.py": "from . import sizing\n"}

# sizing -> topology -> tech.common -> sizing, the last inside a function
THREE_LAZY_CIRCLE = {**CLEAN, "fieldsense/topology.py": "from .tech import common\n",
                     "fieldsense/tech/common.py": "def root():\n    from ..sizing import Unit\n"}

# studies and matching are imported by no module of the clean tree, so these faults close no circle
LIBRARY_IMPORTS_CHANNEL = {**CLEAN, "fieldsense/studies.py": "def cost():\n    from .channel.design import main\n"}
LIBRARY_IMPORTS_CHANNEL_ABSOLUTE = {**CLEAN, "fieldsense/studies.py": "import fieldsense.channel\n"}
LIBRARY_IMPORTS_CHANNEL_BY_NAME = {**CLEAN, "fieldsense/studies.py": "import importlib\n\n"
                                                                    "importlib.import_module('fieldsense.channel')\n"}
LIBRARY_IMPORTS_ABOVE = {**CLEAN, "fieldsense/studies.py": "from . import matching\n"}
CHANNEL_IMPORTS_ABOVE = {**CLEAN, "fieldsense/channel/block.py": "def lazy():\n    import fieldsense.matching\n"}
# the library's sizing imports hand, which imports cells, which imports sizing
LIBRARY_IMPORTS_ABOVE_IN_A_CIRCLE = {**CLEAN, "fieldsense/sizing.py": "from . import hand\n"}

MISSING_MODULE = {**CLEAN, "fieldsense/cells.py": "from . import sizing\nfrom .switches import gate\n"}
MISSING_NAME = {**CLEAN, "fieldsense/channel/design.py": "from . import BOTTOM\n"}
MISSING_FILE = {**CLEAN, "fieldsense/sizing.py": None}
MISSING_INIT = {path: text for path, text in CLEAN.items() if path != "fieldsense/channel/__init__.py"}
UNPARSABLE = {**CLEAN, "fieldsense/sizing.py": "def unit(:\n"}
ABOVE_TOP = {**CLEAN, "fieldsense/tech/common.py": "from ... import other\n"}


def write(folder, tree):
    for name, text in tree.items():
        path = Path(folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        if text is None:
            path.symlink_to(path.with_name("gone.py"))
        else:
            path.write_text(text)
    return Path(folder) / "fieldsense"
