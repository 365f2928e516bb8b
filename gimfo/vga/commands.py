from pathlib import Path

CELL = "gimfo_vga"
DESIGN = Path("build/vga/design.toml")
SPEC = Path("specs/vga.toml")


def render(design_path, build):
    from gimfo.vga.cell import load_vga
    from gimfo.vga.render import render_vga

    return [render_vga(load_vga(design_path), build / "vga" / f"{CELL}.spice")]
