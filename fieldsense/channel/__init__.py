from .. import cells
from . import cdm, comparator, pwm_channel, reference, sequencer, vi_converter

# Blocks of the channel with their schematics only: each module gives TITLE and circuit(design), and pwm_channel
# joins them. The design comes from the hand analysis (hand_analysis.channel), which sits above the blocks.
BLOCKS = {"reference": reference, "vi_converter": vi_converter, "cdm": cdm, "comparator": comparator,
          "sequencer": sequencer, "pwm_channel": pwm_channel}
TOP = "pwm_channel"
NEEDS_SHAPE = ("cdm", "pwm_channel")    # circuits that hold Cp, whose array shape the library gives


def sizes(design):
    """Every named size of the channel's blocks in design (hand_analysis.Channel)."""
    named = {size.symbol: size.value for unit in design.units.values() for size in unit.sizes.values()}
    named.update({size.symbol: size.value for size in design.sizes.values()})
    return named


def circuits(design):
    shape = cells.cap_shape()
    return {name: module.circuit(design, shape) if name in NEEDS_SHAPE else module.circuit(design)
            for name, module in BLOCKS.items()}
