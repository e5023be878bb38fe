import re
import stat
import sys
from pathlib import Path

# A GDS stream cut off after its HEADER record, as a generator that dies mid-write leaves it.
TRUNCATED = bytes.fromhex("000600020258" "001c0102")

MAGIC = '''
import pathlib, re, sys
script = pathlib.Path(sys.argv[-1]).read_text()
for name in re.findall(r"^fs_device (\\S+)", script, re.MULTILINE):
    pathlib.Path(name + ".gds").write_bytes({truncated!r})
print({done!r})
'''

KLAYOUT = '''
import pathlib, re, sys
script = pathlib.Path(sys.argv[-1]).read_text()
for name in re.findall(r"\\('(fs_[^']+)', '", script):
    pathlib.Path(name + "_pcell.gds").write_bytes({truncated!r})
print({done!r})
'''


def truncating_tools(folder, done):
    """A folder holding stand-ins for magic and klayout that write truncated device streams and report success."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, body in (("magic", MAGIC), ("klayout", KLAYOUT)):
        path = folder / name
        path.write_text(f"#!{sys.executable}\n" + body.format(truncated=TRUNCATED, done=done))
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return folder
