from pathlib import Path

import jinja2

from gimfo.design import ORIGINS, um

TEMPLATES = Path(__file__).parent / "templates"


def fvf_text(design, probe=False):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template("fvf.spice.j2")
    def terminals(device):
        if probe and device.name == "m2":
            return [("xg" if node == "x" else node) for node in device.terminals]
        return device.terminals

    text = template.render(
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
    return text


def render_fvf(design, out_path, probe=False):
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(fvf_text(design, probe))
    return out_path


def render_vga(design, out_path):
    from gimfo.vga import PORTS, instances

    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    text = environment.get_template("vga.spice.j2").render(
        source=design.path.as_posix(),
        origin=ORIGINS[design.origin],
        ports=PORTS,
        instances=instances(design),
        um=um,
    )
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path
