from gimfo.design import Shape, load_design

# device name: (model family, terminals in netlist order)
FVF_DEVICES = {
    "m1": ("mos", ("x", "in", "out", "out")),
    "m2": ("mos", ("out", "x", "vdd", "vdd")),
    "m3": ("mos", ("x", "ibf", "vss", "vss")),
    "m4": ("mos", ("ibias", "ibias", "vss", "vss")),
    "m1r": ("mos", ("vcm", "vcm", "sr", "sr")),
    "m2r": ("mos", ("sr", "xr", "vdd", "vdd")),
    "m3r": ("mos", ("xr", "ibf", "vss", "vss")),
    "m5r": ("mos", ("vcm", "ibf", "vss", "vss")),
    "cf": ("mos", ("vss", "ibf", "vss", "vss")),
    "m6r": ("mos", ("xr", "xr", "sr", "sr")),
    "rf": ("rppd", ("ibias", "ibf", "vss")),
    "cc": ("cap_cmim", ("x", "out")),
}
FVF_PORTS = ("vdd", "vss", "in", "out", "ibias", "vcm")

FVF = Shape("gimfo_fvf", FVF_PORTS, FVF_DEVICES, {"ibias_ua": (1, 200)})


def load_fvf(path):
    """A design point of gimfo_fvf, refused where its ibias_ua is not the current that the benches run."""
    from gimfo.fvf.benches import require_bias

    return require_bias(load_design(path, FVF))
