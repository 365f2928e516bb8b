from pathlib import Path

from gimfo.design import ORIGINS, um
from gimfo.render import template, write


def fvf_text(design, probe=False):
    def terminals(device):
        if probe and device.name == "m2":
            return [("xg" if node == "x" else node) for node in device.terminals]
        return device.terminals

    return template(Path(__file__).parent, "fvf.spice.j2").render(
        cell="gimfo_fvf_probe" if probe else "gimfo_fvf",
        probe=probe,
        terminals=terminals,
        source=design.path.as_posix(),
        origin=ORIGINS[design.origin],
        mos=design.mos(),
        resistors=[d for d in design.devices.values() if d.model == "rppd"],
        cc=design.devices["cc"],
        um=um,
    )


def render_fvf(design, out_path, probe=False):
    return write(fvf_text(design, probe), out_path)
