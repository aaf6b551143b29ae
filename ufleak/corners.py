import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import cells as cellmod
from . import paths

# Fitted range of the response surfaces. A corner or sweep point outside it
# would be an extrapolation of the quadratic, so it is refused.
VDD_RANGE = (1.60, 1.95)
TEMP_RANGE = (-40.0, 125.0)
K_RANGE = (1.0, 1.0667)

NAME = re.compile(r"^([a-z]+)_(n?)(\d{2,3})C_(\d)v(\d{2})$")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def process_sections(model_library=None):
    text = Path(model_library or paths.model_library()).read_text()
    return set(re.findall(r"^\.lib\s+(\S+)", text, flags=re.M))


def check_point(vdd, temp, k=1.0, where="point"):
    """Refuse a supply, temperature or length factor outside the fitted range."""
    if not VDD_RANGE[0] - 1e-9 <= vdd <= VDD_RANGE[1] + 1e-9:
        raise CornerError(f"{where}: VDD {vdd:g} V lies outside the fitted "
                          f"{VDD_RANGE[0]:.2f} to {VDD_RANGE[1]:.2f} V")
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise CornerError(f"{where}: temperature {temp:g} C lies outside "
                          f"{TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    if not K_RANGE[0] - 1e-9 <= k <= K_RANGE[1] + 1e-9:
        raise CornerError(f"{where}: length factor {k:g} lies outside "
                          f"{K_RANGE[0]:g} to {K_RANGE[1]:g}")


def parse(name, sections=None, where=None):
    where = where or name
    match = NAME.match(name)
    if not match:
        raise CornerError(f"{where}: '{name}' is not PROCESS_TEMPC_VvMM")
    process, minus, degrees, volts, hundredths = match.groups()
    temp = -float(degrees) if minus else float(degrees)
    vdd = int(volts) + int(hundredths) / 100
    if sections is None:
        sections = process_sections()
    if process not in sections:
        raise CornerError(f"{where}: process '{process}' is not a section of the model library")
    check_point(vdd, temp, where=where)
    return Corner(name, process, temp, vdd)


# A corner line may end in this word: `make release` builds the corner, and a run that names
# no corners leaves it out, so a first `make lib` builds only the unmarked corners.
RELEASE_ONLY = "release"


def read(path, names=None, release=False):
    """Corners of a corners file, or the named corners in its place. With no names, the
    unmarked corners, or with release=True every listed corner."""
    path = Path(path)
    sections = process_sections()
    if names:
        twice = sorted({name for name in names if list(names).count(name) > 1})
        if twice:
            raise CornerError(f"corner {', '.join(twice)} is named twice")
        return [parse(name, sections, where=f"corner {name}") for name in names]
    corners, first = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) > 2 or words[1:] not in ([], [RELEASE_ONLY]):
            raise CornerError(f"{path}:{number}: '{' '.join(words)}' is not a corner name, "
                              f"optionally followed by '{RELEASE_ONLY}'")
        corner = parse(words[0], sections, where=f"{path}:{number}")
        if corner.name in [known.name for known in corners]:
            raise CornerError(f"{path}:{number}: {corner.name} is listed twice")
        corners.append(corner)
        if len(words) == 1:
            first.append(corner)
    if not corners:
        raise CornerError(f"{path}: names no corner, so there is nothing to build or check")
    if not first:
        raise CornerError(f"{path}: every corner is marked '{RELEASE_ONLY}', so a run that names no "
                          f"corners has nothing to build")
    return corners if release else first


def processes(corners):
    return sorted({corner.process for corner in corners})


def library_sets(built, path=None, corner_list=None):
    """{set name: (cell names, corner names or None)} from conditions/libraries.toml.

    A set's corners must be corners of conditions/corners.txt, because only those are built."""
    path = Path(path or paths.ROOT / "conditions" / "libraries.toml")
    text, table = cellmod.read_toml(path)
    listed = [corner.name for corner in read(corner_list or paths.ROOT / "conditions" / "corners.txt", release=True)]
    known = [cell.name for cell in built]
    sets = {}
    for name, entry in table.items():
        where = lambda *keys: cellmod.located(path, text, name, *keys)
        members = entry.get("cells")
        if members == "built":
            members = known
        if not isinstance(members, list) or not members:
            raise cellmod.CellError(f"{where('cells')}: [{name}] needs cells = \"built\" or a list of cell names")
        unknown = [member for member in members if member not in known]
        if unknown:
            raise cellmod.CellError(f"{where('cells')}: [{name}] names {', '.join(unknown)}, not built cells")
        twice = sorted({member for member in members if members.count(member) > 1})
        if twice:
            raise cellmod.CellError(f"{where('cells')}: [{name}] names {', '.join(twice)} twice")
        extra = set(entry) - {"cells", "corners"}
        if extra:
            raise cellmod.CellError(f"{where(sorted(extra)[0])}: [{name}] has unknown keys {', '.join(sorted(extra))}")
        set_corners = entry.get("corners")
        if set_corners is not None:
            if not isinstance(set_corners, list) or not set_corners or not all(isinstance(corner, str) for corner in set_corners):
                raise cellmod.CellError(f"{where('corners')}: [{name}] corners must be a list of corner names")
            missing = [corner for corner in set_corners if corner not in listed]
            if missing:
                raise cellmod.CellError(f"{where('corners')}: [{name}] names {', '.join(missing)}, not a corner of "
                                        f"{paths.relative(corner_list or paths.ROOT / 'conditions' / 'corners.txt')}")
            twice = sorted({corner for corner in set_corners if set_corners.count(corner) > 1})
            if twice:
                raise cellmod.CellError(f"{where('corners')}: [{name}] names {', '.join(twice)} twice")
        sets[name] = (members, set_corners)
    if "ufleak" not in sets:
        raise cellmod.CellError(f"{paths.relative(path)}: no [ufleak] set")
    return sets
