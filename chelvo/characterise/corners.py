# ======================================================================
# corners.py   Corners, simulator options and the index grid
# ======================================================================

import dataclasses
import os
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
LIMITS = ROOT / "signoff" / "chelvo.limits.toml"
CONFIG = ROOT / "signoff" / "chelvo.toml"

# Solver settings of every deck; [spice] options follow them
OPTIONS = "noinit klu method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16"

# Index grid
SLEW_NS  = (0.01, 1.5)
LOAD_FF  = (0.5, 60.0)
POINTS   = 7


class SetupError(ValueError):
    """A corner, option or path that the characteriser cannot use."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


# ----------------------------------------------------------------------
# Configuration files
# ----------------------------------------------------------------------

def _read(path):
    path = pathlib.Path(path)
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise SetupError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"{path}: {error}") from None


def load_corners(path=LIMITS):
    entries = _read(path).get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SetupError(f"{path}: corners must be an array of tables ([[corner]])")
    corners = []
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "nom"), entry.get("cap", "nom"))
        except (KeyError, TypeError, ValueError) as error:
            raise SetupError(f"{path}: corner {entry.get('name', '?')} lacks or garbles {error}") from None
        if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise SetupError(f"{path}: corner {corner.name} has process '{corner.process}'")
        if corner.res not in ("nom", "high", "low") or corner.cap not in ("nom", "high", "low"):
            raise SetupError(f"{path}: corner {corner.name} has res '{corner.res}' and cap '{corner.cap}'")
        if not corner.vdd > 0:
            raise SetupError(f"{path}: corner {corner.name} has vdd {corner.vdd:g}")
        corners.append(corner)
    if not corners:
        raise SetupError(f"{path}: no [[corner]]")
    return corners


def spice_options(path=CONFIG):
    """The [spice] options of the sign-off configuration, which must set gmin."""
    options = _read(path).get("spice", {}).get("options")
    if not isinstance(options, str) or not options.strip():
        raise SetupError(f"{path}: no [spice] options")
    gmin(options)
    return options.strip()


def gmin(options):
    found = re.findall(r"\bgmin\s*=\s*([0-9.eE+-]+)", options)
    if len(found) != 1:
        raise SetupError(f"options '{options}' must set gmin exactly once")
    try:
        value = float(found[0])
    except ValueError:
        raise SetupError(f"options '{options}': gmin '{found[0]}' is not a number") from None
    if not 0 < value < 1e-6:
        raise SetupError(f"options '{options}': gmin {value:g} is out of range")
    return value


def with_gmin(options, value):
    return re.sub(r"\bgmin\s*=\s*[0-9.eE+-]+", f"gmin={value:.3g}", options)


# ----------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set")
    combined = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SetupError(f"{combined}: no such folder")
    return combined


def header(corner, combined=None):
    """Parameters and FET model includes of one corner, from libs.tech/combined.

    models_global reads the resistor and capacitor parameters too, so those
    files come in with the FET ones.
    """
    combined = pathlib.Path(combined) if combined else pdk_root()
    files = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{corner.res}.spice",
             f"continuous/parameters_cap_{corner.cap}.spice",
             "continuous/models_global.spice",
             "continuous/models_fet.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise SetupError(f"{path}: no such model file")
        lines.append(f".include {path}")
    lines += [".option seed=1", f".temp {corner.temp:g}"]
    return lines


# ----------------------------------------------------------------------
# Index grid
# ----------------------------------------------------------------------

def _geometric(low, high, count):
    return [float(f"{low * (high / low) ** (index / (count - 1)):.6g}") for index in range(count)]


def slews_ns():
    return _geometric(*SLEW_NS, POINTS)


def drive(cell_name):
    match = re.search(r"_(\d+)$", cell_name)
    if not match:
        raise SetupError(f"cell {cell_name} has no drive strength suffix")
    return int(match.group(1))


def loads_ff(cell_name):
    strength = drive(cell_name)
    return _geometric(LOAD_FF[0] * strength, LOAD_FF[1] * strength, POINTS)
