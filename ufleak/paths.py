import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")


def kit_dir(pdk=None):
    return PDK_ROOT / (pdk or PDK)


def model_library(pdk=None):
    return kit_dir(pdk) / "libs.tech" / "combined" / "sky130.lib.spice"


def cell_library_dir(pdk=None):
    return kit_dir(pdk) / "libs.ref" / "sky130_fd_sc_hd"


def kit_spice(pdk=None):
    return cell_library_dir(pdk) / "spice" / "sky130_fd_sc_hd.spice"


def kit_lef(pdk=None):
    return cell_library_dir(pdk) / "lef" / "sky130_fd_sc_hd.lef"


def kit_liberty_dir(pdk=None):
    return cell_library_dir(pdk) / "lib"
