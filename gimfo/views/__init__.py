import re
from pathlib import Path

from gimfo.views.errors import ViewsError
from gimfo.views.lef import PINS


def subcircuit_ports(netlist, cell_name):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ViewsError(f"{netlist}: missing, rendered by `gimfo render fvf` (or `make netlist`)")
    match = re.search(rf"^\.subckt\s+{cell_name}\s+(.*)$", netlist.read_text(), re.M | re.I)
    if match is None:
        raise ViewsError(f"{netlist}: no .subckt {cell_name}")
    ports = match.group(1).split()
    if sorted(ports) != sorted(PINS):
        raise ViewsError(f"{netlist}: .subckt {cell_name} has the ports {' '.join(ports)}, "
                         f"expected {' '.join(PINS)} in some order")
    return ports


