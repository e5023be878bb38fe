import pytest

from cases import drawn
from conftest import built
from fieldsense import abstract, cells, tech, topology
from fieldsense.tech.common import KitError

SKY130 = tech.load("sky130")


def test_terminals_of_a_drawn_device(tmp_path):
    device = abstract.read_mos(SKY130, drawn.mos(tmp_path / "dev.gds"), "dev")
    assert set(device.pins) == {"s", "d", "g"}
    assert device.pin("s")[2] <= 500 and device.pin("d")[0] >= 2500
    assert device.pin("g")[1] > 1000
    assert device.diff == (0, 0, 3000, 1000)
    assert device.sd_pitch == 2500


def test_missing_output_fails(tmp_path):
    with pytest.raises(abstract.AbstractError, match="missing"):
        abstract.read_mos(SKY130, tmp_path / "none.gds", "dev")


def test_garbled_output_fails(tmp_path):
    path = tmp_path / "dev.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage that is no stream")
    with pytest.raises(abstract.AbstractError, match="cannot be read"):
        abstract.read_mos(SKY130, path, "dev")


def test_wrong_cell_fails(tmp_path):
    with pytest.raises(abstract.AbstractError, match="no cell"):
        abstract.read_mos(SKY130, drawn.mos(tmp_path / "dev.gds"), "other")


def test_gate_without_metal_fails(tmp_path):
    with pytest.raises(abstract.AbstractError, match="gate terminal"):
        abstract.read_mos(SKY130, drawn.mos(tmp_path / "dev.gds", gate_metal=False), "dev")


def test_two_fingers_fail(tmp_path):
    with pytest.raises(abstract.AbstractError, match="gates"):
        abstract.read_mos(SKY130, drawn.mos(tmp_path / "dev.gds", second_gate=True), "dev")


def test_generated_devices_read_back(kit):
    for kind, w, l in (device for device in cells.devices(kit) if device[0] in topology.MOS):
        name = kit.device_cell(kind, w, l)
        device = abstract.read_mos(kit, built(kit, "devices", f"{name}.gds"), name)
        s, d, g = (device.pin(terminal) for terminal in "sdg")
        assert s[2] < d[0], name
        assert g[1] >= device.diff[3], name
        assert device.sd_pitch > l * 1000, name


def test_readers_dispatch_by_kind(tmp_path):
    path = drawn.mos(tmp_path / "dev.gds")
    assert abstract.read(SKY130, "nhv", path, "dev") == abstract.read_mos(SKY130, path, "dev")
    with pytest.raises(abstract.AbstractError, match="no abstract reader for a rpoly"):
        abstract.read(SKY130, "rpoly", path, "dev")


def test_undrawn_kind_is_refused_before_any_tool_runs(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(KitError, match="draws no rpoly device yet"):
        kit.generate_devices([("rpoly", 2.85, 10.0)], tmp_path)
