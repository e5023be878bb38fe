import subprocess
from pathlib import Path

DONE = "FIELDSENSE BATCH DONE"
TIMEOUT = 900  # s


class BatchError(RuntimeError):
    pass


def run(tool, command, script, folder, stem, suffix, environment=None):
    """Write script to folder/stem.suffix and run command with its name; a crash, a time-out or no DONE line fails.

    The script must print DONE as its last act, so that a run that stops half-way is never taken for a finished one."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{stem}.{suffix}"
    path.write_text(script)
    try:
        result = subprocess.run([*command, path.name], cwd=folder, env=environment, capture_output=True, text=True,
                                timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BatchError(f"{tool} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BatchError(f"{tool} ran past {TIMEOUT} s on {path}") from None
    output = result.stdout + result.stderr
    (folder / f"{stem}.log").write_text(output)
    if result.returncode or DONE not in output:
        raise BatchError(f"{tool} failed on {path}: {output.strip().splitlines()[-3:]}")
    return output
