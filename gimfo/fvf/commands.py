from pathlib import Path

CELL = "gimfo_fvf"
DESIGN = Path("build/fvf/design.toml")
SPEC = Path("specs/vga_buffer.toml")


def render(design_path, build):
    from gimfo.fvf.cell import load_fvf
    from gimfo.fvf.render import render_fvf

    design = load_fvf(design_path)
    return [render_fvf(design, build / "fvf" / name, probe=probe)
            for name, probe in ((f"{CELL}.spice", False), (f"{CELL}_probe.spice", True))]


def size(spec_path, objective, build, tables):
    from gimfo.fvf.size import size_fvf

    return size_fvf(spec_path, objective, build / "fvf", tables)


def check(design_path, spec_path, build, tables, samples, workers, seed, crossings=False):
    from gimfo.fvf.check import check_fvf, crossings_fvf

    if crossings:
        return crossings_fvf(design_path, spec_path, build / "fvf", samples, workers, seed=seed)
    return check_fvf(design_path, spec_path, build / "fvf", tables, samples, workers, seed=seed)


def layout(design_path, build):
    from gimfo.fvf.cell import load_fvf
    from gimfo.fvf.layout import build_fvf

    return build_fvf(load_fvf(design_path), build / "fvf")


def views(design_path, spec_path, build):
    from gimfo.fvf.views import build_fvf

    return build_fvf(design_path, spec_path, build / "fvf", build / "views" / "fvf")


def datasheet(spec_path, build):
    from gimfo.fvf.datasheet import datasheet_fvf

    return datasheet_fvf(spec_path, build / "fvf", build / "signoff" / "fvf")
