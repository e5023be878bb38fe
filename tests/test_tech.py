import pytest

from fieldsense import tech
from fieldsense.tech import common


def test_every_kit_loads():
    for name in tech.KITS:
        assert tech.load(name).NAME == name


def test_unknown_kit_names_the_kits():
    with pytest.raises(tech.UnknownKit) as error:
        tech.load("nokit")
    assert "nokit" in str(error.value) and "sky130" in str(error.value) and "sg13g2" in str(error.value)


def test_kits_offer_the_same_interface():
    names = [set(name for name in dir(tech.load(kit)) if name.isupper() or not name.startswith("_")) for kit in tech.KITS]
    for required in ("DEVICES", "AVT", "LAYERS", "RING_CHECK", "TAP_REACH", "VIAS", "METALS", "generate_devices", "write_layout", "tap_bar"):
        assert all(required in kit for kit in names), required


@pytest.mark.parametrize("name", sorted(tech.KITS))
def test_sizes_outside_the_models_fail(name):
    kit = tech.load(name)
    common.check_range(kit, "nhv", kit.W_MIN, kit.L_MAX)
    common.check_range(kit, "nhv", kit.W_MIN, kit.L_MIN["nhv"])
    for w, l in ((kit.W_MIN - 0.01, 1.0), (1.0, kit.L_MAX + 0.01), (1.0, kit.L_MIN["nhv"] - 0.01)):
        with pytest.raises(ValueError, match="outside"):
            common.check_range(kit, "nhv", w, l)
    with pytest.raises(ValueError, match="no minimum length"):
        common.check_range(kit, "rpoly", 1.0, 1.0)
