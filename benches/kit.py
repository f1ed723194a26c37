import os
import re
from pathlib import Path


class KitError(RuntimeError):
    pass


KIT_CELLS = ("BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R")


def cells(workdir):
    """The bench's kit buffer and inverter, from the kit's schematic netlist.

    Their extracted netlists carry femtofarad RC ladders on the input pin that
    stop ngspice's time step when a kit buffer drives the PFD, so the bench
    drives through the cells' schematic netlists. Devices get the N prefix that
    OSDI models need, and lose the width that nfin already gives.
    """
    source = Path(os.environ["PDK_ROOT"]) / "asap7" / "netlist" / "asap7sc7p5t_28_R.cdl"
    try:
        text = source.read_text()
    except OSError as error:
        raise KitError(f"can't read the kit's cell netlist: {error}") from None
    found = []
    for name in KIT_CELLS:
        match = re.search(rf"(?ims)^\.SUBCKT {name} .*?^\.ENDS", text)
        if not match:
            raise KitError(f"{source.name} has no {name}")
        cell = re.sub(r"(?m)^M", "N", match[0])
        found.append(re.sub(r" w=\S+", "", cell))
    path = workdir / "kit_cells.spice"
    path.write_text("\n\n".join(found) + "\n")
    return path
