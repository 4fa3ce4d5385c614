"""The kit's Liberty header, corners and axes that the library follows."""

import math
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

from char import point
from layout import pdk

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dyn.limits.toml"
KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
# Slews of the kit's delay axis that the constraint tables add to the kit's constraint points,
# in ns. The datasheets and the Verilog read every table at 174 ps. The falling-input hold of
# a domino input rises steeply with both slews and has its hump near 1 ns of data slew, so the
# window tables also take 640.8 ps, and their ends are the kit's constraint axis ends
TYPICAL_SLEW = point.SLEW * 1e9
WINDOW_INNER = (TYPICAL_SLEW, 0.6408)

UNITS = ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
         "pulling_resistance_unit"]
THRESHOLDS = ["input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library"]


class KitError(RuntimeError):
    pass


def kit_liberty_path():
    return pdk.kit_path(KIT_LIBERTY, "the kit's Liberty", KitError)


def kit_liberty_folder():
    return pdk.kit_path(Path(KIT_LIBERTY).parent, "the kit's Liberty folder", KitError,
                        folder=True)


def header_text(text):
    """The library group of a Liberty file without its cells, closed again."""
    end = text.find("\n  cell (")
    if end < 0:
        raise KitError("the kit's Liberty holds no cell group")
    return text[:end] + "\n}\n"


def read_header(path=None):
    """Units, thresholds and the delay and constraint axes of the kit's Liberty."""
    path = Path(path) if path else kit_liberty_path()
    try:
        library = parse_liberty(header_text(path.read_text()))
    except KitError:
        raise
    except Exception as error:
        raise KitError(f"{path}: the header cannot be read ({error})") from error
    header = {"units": {}, "thresholds": {}}
    for name in UNITS:
        value = library[name]
        if value is None:
            raise KitError(f"{path}: the header has no {name}")
        header["units"][name] = str(value).strip('"')
    capacitance = library.get_attributes("capacitive_load_unit")
    if not capacitance:
        raise KitError(f"{path}: the header has no capacitive_load_unit")
    header["units"]["capacitive_load_unit"] = [str(value) for value in capacitance[0]]
    for name in THRESHOLDS:
        value = library[name]
        if value is None:
            raise KitError(f"{path}: the header has no {name}")
        key = name.replace("_threshold_pct", "")
        header["thresholds"][key] = float(value)
    header["delay_axes"] = template_axes(library, "lu_table_template", DELAY_TEMPLATE, path)
    slews, _ = template_axes(library, "lu_table_template", CONSTRAINT_TEMPLATE, path)
    inner = [delay_slew(header["delay_axes"][0], slew, path) for slew in WINDOW_INNER]
    header["window_axis"] = [slews[0], *inner, slews[-1]]
    header["flop_axis"] = sorted(set(slews) | {inner[0]})
    return header


def delay_slew(slews, wanted, path):
    """The point of the kit's delay slew axis at wanted ns."""
    for slew in slews:
        if math.isclose(slew, wanted, rel_tol=1e-6):
            return slew
    raise KitError(f"{path}: the delay slew axis has no point at {wanted:g} ns")


def template_axes(library, group, name, path):
    for template in library.get_groups(group):
        if template.args and str(template.args[0]).strip('"') == name:
            axes = []
            for index in ("index_1", "index_2"):
                values = template.get_array(index)
                if values is None or values.size < 2:
                    raise KitError(f"{path}: {name} has no {index}")
                axes.append([float(value) for value in values.flatten()])
            return axes
    raise KitError(f"{path}: no {group} named {name}")


def corners(path=LIMITS):
    """The corners of the specification, with the name of each corner's Liberty file."""
    if not Path(path).is_file():
        raise KitError(f"the specification is missing: {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    found = data.get("corner", [])
    if not found:
        raise KitError(f"{path}: no corner is specified")
    for corner in found:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise KitError(f"{path}: a corner has no {key}")
        volts = f"{corner['vdd']:.2f}".replace(".", "p")
        corner["library"] = f"dyn_{corner['name']}_{volts}V_{corner['temp']:g}C"
    return found


def committed_liberty(corner):
    """The library's committed Liberty file of a corner of the specification."""
    path = ROOT / "lib" / f"{corner['library']}.lib"
    if not path.is_file():
        raise KitError(f"the Liberty of corner {corner['name']} is missing: {path}")
    return path
