# ----------------------------------------------------------------------------
# sortail/kit.py
# Paths into the SKY130 kit under $PDK_ROOT
# ----------------------------------------------------------------------------

import os
from pathlib import Path

LIBRARY        = "sky130A/libs.tech/combined/sky130.lib.spice"
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class KitError(RuntimeError):
    pass


def kit_file(relative, environment=None):
    environment = os.environ if environment is None else environment
    root = environment.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise KitError(f"{path} is missing")
    return path
