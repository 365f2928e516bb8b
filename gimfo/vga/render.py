from pathlib import Path

from gimfo.design import ORIGINS, um
from gimfo.render import template, write
from gimfo.vga.cell import PORTS, instances


def vga_text(design):
    return template(Path(__file__).parent, "vga.spice.j2").render(
        source=design.path.as_posix(),
        origin=ORIGINS[design.origin],
        ports=PORTS,
        instances=instances(design),
        um=um,
    )


def render_vga(design, out_path):
    return write(vga_text(design), out_path)
