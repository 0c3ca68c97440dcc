"""Blocks of the cyclic stage"""


def catalogue():
    """Return every block drawn by its own module as name: (layout maker, schematic maker, sizes).

    A block's schematic is drawn in xschem, so it has no schematic maker.
    """
    from .bias_generator import bias_generator
    from .comparator import comparator
    from .residue_amp import residue_amp
    return {"bias_generator": (bias_generator, None, {}), "residue_amp": (residue_amp, None, {}),
            "comparator": (comparator, None, {})}
