from gimfo.design import Shape, load_design

PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "vcm", "g0", "g1")

# instance: (size in the design point, terminals in netlist order)
INSTANCES = {
    # constant-gm reference
    "mra": ("ref_a", ("pb", "pb", "vdd", "vdd")),
    "mrb": ("ref_b", ("nb", "pb", "sr", "sr")),
    "rref": ("ref_r", ("vdd", "sr", "vss")),
    "mna": ("ref_mirror", ("pb", "nb", "vss", "vss")),
    "mnb": ("ref_mirror", ("nb", "nb", "vss", "vss")),
    "mnc": ("ref_mirror", ("pt", "nb", "vss", "vss")),
    "msp": ("start_pull", ("st", "vss", "vdd", "vdd")),
    "msn": ("start_sense", ("st", "nb", "vss", "vss")),
    "mss": ("start_kick", ("pb", "st", "nb", "vss")),

    # tails and input pair
    "mpt": ("tail_diode", ("pt", "pt", "vdd", "vdd")),
    "mta": ("tail", ("sa", "pt", "vdd", "vdd")),
    "mtb": ("tail", ("sb", "pt", "vdd", "vdd")),
    "mpa": ("pair", ("outn", "inp", "sa", "sa")),
    "mpb": ("pair", ("outp", "inn", "sb", "sb")),

    # degeneration ladder and its switches
    "mc3a": ("trim3", ("sa", "vss", "c3a", "vdd")),
    "rd3a": ("deg3", ("c3a", "e3a", "vss")),
    "rd3c": ("deg3", ("e3a", "a1", "vss")),
    "mc2a": ("trim2", ("a1", "vss", "c2a", "vdd")),
    "rd2a": ("deg2", ("c2a", "a2", "vss")),
    "rd1a": ("deg1", ("a2", "a3", "vss")),
    "rd0a": ("deg0", ("a3", "mid", "vss")),
    "rd0b": ("deg0", ("mid", "b3", "vss")),
    "rd1b": ("deg1", ("b3", "b2", "vss")),
    "rd2b": ("deg2", ("b2", "c2b", "vss")),
    "mc2b": ("trim2", ("c2b", "vss", "b1", "vdd")),
    "rd3d": ("deg3", ("b1", "e3b", "vss")),
    "rd3b": ("deg3", ("e3b", "c3b", "vss")),
    "mc3b": ("trim3", ("c3b", "vss", "sb", "vdd")),
    "ms3a": ("switch3", ("sa", "t3", "a3", "vdd")),
    "ms3b": ("switch3", ("b3", "t3", "sb", "vdd")),
    "ms2a": ("switch2", ("sa", "t2", "a2", "vdd")),
    "ms2b": ("switch2", ("b2", "t2", "sb", "vdd")),
    "ms1a": ("switch1", ("sa", "t1", "a1", "vdd")),
    "ms1b": ("switch1", ("b1", "t1", "sb", "vdd")),

    # load, sinks and common-mode amplifier
    "rlp": ("load", ("outp", "cm", "vss")),
    "rln": ("load", ("cm", "outn", "vss")),
    "mkp": ("sink", ("outp", "ng", "vss", "vss")),
    "mkn": ("sink", ("outn", "ng", "vss", "vss")),
    "mct": ("cm_tail", ("cs", "pt", "vdd", "vdd")),
    "mcm": ("cm_pair", ("cd", "cm", "cs", "cs")),
    "mcv": ("cm_pair", ("ng", "vcm", "cs", "cs")),
    "mcd": ("cm_load", ("cd", "cd", "vss", "vss")),
    "mco": ("cm_load", ("ng", "cd", "vss", "vss")),

    # code decoder; a switch is closed with its gate low: t3 = nand(g1, g0), t2 = not g1, t1 = nor(g1, g0)
    "mlna": ("logic_p", ("t3", "g1", "vdd", "vdd")),
    "mlnb": ("logic_p", ("t3", "g0", "vdd", "vdd")),
    "mlnc": ("logic_n", ("t3", "g1", "x3", "vss")),
    "mlnd": ("logic_n", ("x3", "g0", "vss", "vss")),
    "mlia": ("logic_p", ("t2", "g1", "vdd", "vdd")),
    "mlib": ("logic_n", ("t2", "g1", "vss", "vss")),
    "mlra": ("logic_p", ("x1", "g1", "vdd", "vdd")),
    "mlrb": ("logic_p", ("t1", "g0", "x1", "vdd")),
    "mlrc": ("logic_n", ("t1", "g1", "vss", "vss")),
    "mlrd": ("logic_n", ("t1", "g0", "vss", "vss")),
}

FAMILIES = {"mos": ("ref_a", "ref_b", "ref_mirror", "start_pull", "start_sense", "start_kick", "tail_diode",
                    "tail", "pair", "switch3", "switch2", "switch1", "trim3", "trim2", "sink", "cm_tail", "cm_pair",
                    "cm_load", "logic_p", "logic_n"),
            "rppd": ("ref_r", "deg0", "deg1", "deg2", "deg3", "load")}

VGA = Shape("gimfo_vga", PORTS, {size: (family, None) for family, sizes in FAMILIES.items() for size in sizes}, {})


def load_vga(path):
    return load_design(path, VGA)


def instances(design):
    """Each instance with its device (sizes) and its terminals, in netlist order."""
    return [(name, design.devices[size], terminals) for name, (size, terminals) in INSTANCES.items()]
