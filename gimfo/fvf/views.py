from pathlib import Path

from gimfo.fvf.cell import load_fvf
from gimfo.spec import load_spec
from gimfo.views import subcircuit_ports
from gimfo.views.lef import lef_text
from gimfo.views.model import compile_model, model_text, parameters, response, typical_figures, wrapper_text
from gimfo.views.symbol import symbol_text


def build_fvf(design_path, spec_path, build, out):
    design = load_fvf(design_path)
    rload = load_spec(spec_path).load_ohm
    build, out = Path(build), Path(out)
    netlist, layout, check = build / f"{design.cell}.spice", build / f"{design.cell}.gds", build / "check.json"

    # every input is read before anything is written
    ports = subcircuit_ports(netlist, design.cell)
    figures = typical_figures(check)
    texts = {
        f"{design.cell}.sym": symbol_text(design.cell, ports, netlist),
        f"{design.cell}.lef": lef_text(layout, design.cell, ports),
    }

    out.mkdir(parents=True, exist_ok=True)
    run = response(netlist, out / "fit")
    values = parameters(figures, run, check)
    texts[f"{design.cell}.va"] = model_text(design.cell, ports, values, rload, design.ibias_ua, check)
    texts[f"{design.cell}_va.spice"] = wrapper_text(design.cell, ports)

    written = []
    for name, text in texts.items():
        (out / name).write_text(text)
        written.append(out / name)
    written.append(compile_model(out / f"{design.cell}.va", out / f"{design.cell}.osdi"))
    return written
