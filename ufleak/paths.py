import os
from pathlib import Path

# The project folder is the current directory, or the one given by --root. It is
# never the package's own folder, because a pip install puts that in site-packages.
ROOT = Path.cwd()
BUILD = ROOT / "build"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")


def set_root(path):
    global ROOT, BUILD
    ROOT = Path(path).resolve()
    BUILD = ROOT / "build"


def require_project():
    if not (ROOT / "cells" / "cells.toml").is_file():
        raise FileNotFoundError(f"{ROOT} holds no cells/cells.toml; run ufleak from the project "
                                f"folder or give it with --root")


def relative(path):
    """A path under the project folder as written in records and messages."""
    path = Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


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


def write_text(path, text):
    """Write under a temporary name and rename, so a failed run leaves no half-written file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)
