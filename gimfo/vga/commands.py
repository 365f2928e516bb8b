from pathlib import Path

CELL = "gimfo_vga"
DESIGN = Path("build/vga/design.toml")
SPEC = Path("specs/vga.toml")


def render(design_path, build):
    from gimfo.vga.cell import load_vga
    from gimfo.vga.render import render_vga

    return [render_vga(load_vga(design_path), build / "vga" / f"{CELL}.spice")]


def size(spec_path, objective, build, tables):
    from gimfo.vga.size import size_vga

    return size_vga(spec_path, objective, build / "vga", tables)


def check(design_path, spec_path, build, tables, samples, workers, seed, crossings=False):
    from gimfo.vga.check import check_vga, crossings_vga

    if crossings:
        return crossings_vga(design_path, spec_path, build / "vga", samples, workers, seed=seed)
    return check_vga(design_path, spec_path, build / "vga", tables, samples, workers, seed=seed)
