import pytest

from cases import fake_tools
from conftest import ROOT, KITS
from fieldsense import batch, build

TOOL = {"sky130": "Magic", "sg13g2": "KLayout"}


def run_build(kit, tmp_path, capsys):
    status = build.main(["--kit", kit, "--out", str(tmp_path / "build")])
    errors = capsys.readouterr().err.strip().splitlines()
    return status, errors


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.mark.parametrize("kit", KITS)
def test_unset_pdk_root_is_one_error_line(kit, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, errors = run_build(kit, tmp_path, capsys)
    assert status != 0
    assert errors == ["error: PDK_ROOT is not set"]


@pytest.mark.parametrize("kit", KITS)
def test_pdk_root_without_the_kit_is_one_error_line(kit, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    status, errors = run_build(kit, tmp_path, capsys)
    assert status != 0 and len(errors) == 1 and errors[0].startswith("error: PDK_ROOT") and "holds no" in errors[0]


@pytest.mark.parametrize("kit", KITS)
def test_missing_layout_tool_is_one_error_line(kit, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    status, errors = run_build(kit, tmp_path, capsys)
    assert status != 0
    assert errors == [f"error: {TOOL[kit]} is not installed"]


@pytest.mark.parametrize("kit", KITS)
def test_truncated_generator_output_is_one_error_line(kit, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_tools.truncating_tools(tmp_path / "bin", batch.DONE)))
    status, errors = run_build(kit, tmp_path, capsys)
    assert status != 0
    assert len(errors) == 1 and errors[0].startswith("error: generator output") and "cannot be read" in errors[0]


def test_unknown_kit_is_one_error_line(tmp_path, capsys):
    status, errors = run_build("nokit", tmp_path, capsys)
    assert status != 0 and len(errors) == 1 and "unknown kit 'nokit'" in errors[0]
