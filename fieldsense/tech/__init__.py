import importlib

KITS = {
    "sky130": "fieldsense.tech.sky130",
    "sg13g2": "fieldsense.tech.sg13g2",
}


class UnknownKit(ValueError):
    pass


def load(name):
    if name not in KITS:
        raise UnknownKit(f"unknown kit '{name}': the kits are {', '.join(sorted(KITS))}")
    return importlib.import_module(KITS[name])
