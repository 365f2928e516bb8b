import importlib

NAMES = ("fvf", "vga")


def block(name):
    """The commands of a block (gimfo/BLOCK/commands.py), by the block's name."""
    if name not in NAMES:
        raise KeyError(f"no block named {name!r}, expected one of {', '.join(NAMES)}")
    return importlib.import_module(f"gimfo.{name}.commands")


def offering(entry):
    """The blocks whose commands have the entry point, in the order of NAMES."""
    return [name for name in NAMES if hasattr(block(name), entry)]
