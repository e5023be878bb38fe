import os
import sys

import pytest

from fieldsense import batch, magic, tech


def run(tmp_path, script):
    return batch.run("Python", [sys.executable], script, tmp_path, "job", "py")


def test_finished_run_passes_and_keeps_its_log(tmp_path):
    assert "hello" in run(tmp_path, f"print('hello')\nprint({batch.DONE!r})\n")
    assert (tmp_path / "job.log").read_text().startswith("hello")


@pytest.mark.parametrize("script", ["print('stopped half-way')\n", f"print({batch.DONE!r})\nraise SystemExit(3)\n"])
def test_unfinished_or_failed_run_fails(tmp_path, script):
    with pytest.raises(batch.BatchError, match="failed"):
        run(tmp_path, script)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(batch.BatchError, match="not installed"):
        batch.run("nothing", ["no-such-tool-here"], "", tmp_path, "job", "txt")


def test_tcl_error_in_magic_fails(tmp_path):
    rc = tech.load("sky130")._magicrc()
    with pytest.raises(batch.BatchError):
        magic.run(rc, "no_such_command 1 2", tmp_path, "job")
    with pytest.raises(magic.MagicError, match="start-up"):
        magic.run(tmp_path / "none.magicrc", "", tmp_path, "job")
    assert os.path.exists(tmp_path / "job.tcl")
