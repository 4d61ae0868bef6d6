# ---------------------------------------------------------------------------
# kit.py  corner model sections of sky130A for plain decks
# ---------------------------------------------------------------------------

import os
from pathlib import Path

from anser.waveform import MeasurementError

# ngspice start-up lines of the sign-off tool's own runs; the kit's models need
# the HSPICE compatibility mode, which ngspice reads from .spiceinit in its folder.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def models(name, process, res="nom", cap="nom"):
    """Model lines of a corner in the form that the sign-off tool writes: continuous
    models, the process corner with its specialised cells, and the res and cap corner."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice",
             *[f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")],
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for file in files:
        if not (library / file).is_file():
            raise MeasurementError(f"the kit has no {library / file}")
    lines = [f"* {name}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1", *[f".include {library / file}" for file in files]]
    return "\n".join(lines)
