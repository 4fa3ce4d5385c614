"""Reading Liberty groups, tables and units."""

import math
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SIZE = r"((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)?"
TEMPLATES = ("lu_table_template", "power_lut_template")


class LibertyError(RuntimeError):
    pass


def read_library(path):
    """The library group of one Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: the Liberty file is missing")
    try:
        content = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: the Liberty file cannot be read ({error})") from error
    try:
        library = parse_liberty(content)
    except Exception as error:
        raise LibertyError(f"{path}: the Liberty file cannot be parsed ({error})") from error
    if library.group_name != "library":
        raise LibertyError(f"{path}: the top group is {library.group_name}, not library")
    return library


def plain(value):
    """The text of a Liberty value without its quotes."""
    if isinstance(value, EscapedString):
        return value.value
    return str(value).strip('"')


def name_of(group):
    return plain(group.args[0]) if group.args else ""


def find(group, kind, name, where):
    """The one subgroup of a kind with that name, such as a cell or a pin."""
    found = [item for item in group.get_groups(kind) if name_of(item) == name]
    if not found:
        raise LibertyError(f"{where}: no {kind} {name}")
    if len(found) > 1:
        raise LibertyError(f"{where}: {kind} {name} is given {len(found)} times")
    return found[0]


def subgroup(group, kind, where):
    """The one subgroup of a kind, or None."""
    found = group.get_groups(kind)
    if len(found) > 1:
        raise LibertyError(f"{where}: {len(found)} {kind} groups where one is allowed")
    return found[0] if found else None


def attribute(group, key, where):
    found = group.get_attributes(key)
    if len(found) > 1:
        raise LibertyError(f"{where}: {key} is given more than once")
    if not found:
        raise LibertyError(f"{where}: no {key}")
    return found[0]


def text(group, key, where, default=None):
    """The text of an attribute, or default where one is given and the attribute is absent."""
    if default is not None and key not in group:
        return default
    return plain(attribute(group, key, where))


def number(group, key, where):
    value = attribute(group, key, where)
    try:
        value = float(plain(value))
    except ValueError as error:
        raise LibertyError(f"{where}: {key} is no number ({value})") from error
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {key} is {value}")
    return value


def array(group, key, where):
    attribute(group, key, where)
    try:
        values = group.get_array(key)
    except (ValueError, TypeError, AttributeError) as error:
        raise LibertyError(f"{where}: {key} cannot be read ({error})") from error
    if values.ndim != 2 or values.size == 0 or not np.all(np.isfinite(values)):
        raise LibertyError(f"{where}: {key} holds no table of numbers")
    return values


def table_template(library, group, where):
    """The one table template that a table names."""
    name = name_of(group)
    found = [item for kind in TEMPLATES for item in library.get_groups(kind)
             if name_of(item) == name]
    if not name or len(found) != 1:
        raise LibertyError(f"{where}: no single template named {name}")
    return found[0]


def table(group, where, template=None):
    """Axes and values of a two-dimensional table, axes from its template where it has none."""
    axes = []
    for key in ("index_1", "index_2"):
        source = group if key in group or template is None else template
        axes.append(array(source, key, where).flatten().tolist())
    values = array(group, "values", where)
    if values.shape != (len(axes[0]), len(axes[1])):
        raise LibertyError(f"{where}: values are {values.shape[0]} x {values.shape[1]}, "
                           f"the axes {len(axes[0])} x {len(axes[1])}")
    return axes, values


def bilinear(axes, values, first, second, where):
    """Bilinear interpolation of a table inside its axes."""
    corners = []
    for axis, value in ((axes[0], first), (axes[1], second)):
        if len(axis) < 2 or np.any(np.diff(axis) <= 0):
            raise LibertyError(f"{where}: the axis {list(axis)} does not rise")
        if not axis[0] <= value <= axis[-1]:
            raise LibertyError(f"{where}: {value:g} lies outside the axis "
                               f"{axis[0]:g} to {axis[-1]:g}")
        low = min(int(np.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
        corners.append((low, (value - axis[low]) / (axis[low + 1] - axis[low])))
    (row, u), (column, v) = corners
    return float((1 - u) * (1 - v) * values[row, column] + (1 - u) * v * values[row, column + 1]
                 + u * (1 - v) * values[row + 1, column] + u * v * values[row + 1, column + 1])


def interpolate(group, first, second, where, template=None):
    """Bilinear value of a table at one point inside its axes."""
    return bilinear(*table(group, where, template), first, second, where)


def unit_scale(value, unit, where):
    """The size in SI of a Liberty unit such as 1ns, 1pW or 1 pf."""
    written = plain(value).strip()
    found = re.fullmatch(rf"{SIZE}\s*([a-z]?){re.escape(unit)}", written, re.IGNORECASE)
    size = float(found.group(1) or 1) if found else 0.0
    if not 0 < size < math.inf:
        raise LibertyError(f"{where}: {written!r} is no unit of {unit}")
    prefix = found.group(2).lower()
    if prefix not in PREFIXES:
        raise LibertyError(f"{where}: {written!r} has the unknown prefix {prefix}")
    return size * PREFIXES[prefix]


def library_units(library, where):
    """The time, leakage power and capacitance units of a library, as the kit's header has them."""
    units = {key: text(library, key, where) for key in ("time_unit", "leakage_power_unit")}
    capacitance = attribute(library, "capacitive_load_unit", where)
    if not isinstance(capacitance, list) or len(capacitance) != 2:
        raise LibertyError(f"{where}: capacitive_load_unit is not a number and a unit")
    units["capacitive_load_unit"] = [plain(part) for part in capacitance]
    return units


def unit_sizes(units, where):
    """SI sizes of the time, capacitance and leakage power units of a header or library."""
    capacitance = "".join(plain(part) for part in units["capacitive_load_unit"])
    return {"time": unit_scale(units["time_unit"], "s", where),
            "capacitance": unit_scale(capacitance, "f", where),
            "power": unit_scale(units["leakage_power_unit"], "W", where)}
