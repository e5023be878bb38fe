"""Device descriptions shared by the kit modules."""

import dataclasses


@dataclasses.dataclass(frozen=True)
class Mos:
    model: str
    polarity: str        # n or p
    generator: str       # the kit's generator or PCell


def size_name(value):
    """A size in um as a name part: 1.5 -> 1p5, 20 -> 20."""
    text = f"{value:g}"
    if "e" in text:
        raise ValueError(f"size {value} um cannot be named")
    return text.replace(".", "p")
