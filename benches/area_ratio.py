# Flip-flop area against the kit

import argparse
import math
import os
import re
import sys
from pathlib import Path

DYN_CELL = "dyn_dff_1"
KIT_CELL = "sg13g2_dfrbp_1"
DYN_LEF = Path("cells") / DYN_CELL / f"{DYN_CELL}.lef"
KIT_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"

NUMBER = r"[0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?"
SIZE_LINE = re.compile(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;")


class AreaError(Exception):
    pass


def macro_size(path, cell):
    """Width and height of a macro from its SIZE statement, in microns."""
    print(f"reading {cell} from {path}", flush=True)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise AreaError(f"LEF file {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise AreaError(f"cannot read LEF file {path}: {error}") from None

    # Find the macro's statements
    words = [line.split("#", 1)[0].split() for line in lines]
    starts = [index for index, line in enumerate(words) if line == ["MACRO", cell]]
    if not starts:
        raise AreaError(f"LEF file {path} has no MACRO {cell}")
    if len(starts) > 1:
        raise AreaError(f"LEF file {path} defines MACRO {cell} {len(starts)} times")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if words[index] == ["END", cell]), None)
    if end is None:
        raise AreaError(f"MACRO {cell} in {path} has no END {cell}, so the file is truncated")

    # Read its one SIZE statement
    sizes = [index for index in range(start + 1, end) if words[index][:1] == ["SIZE"]]
    if not sizes:
        raise AreaError(f"MACRO {cell} in {path} has no SIZE")
    if len(sizes) > 1:
        raise AreaError(f"MACRO {cell} in {path} has {len(sizes)} SIZE statements")
    text = lines[sizes[0]].split("#", 1)[0].strip()
    found = SIZE_LINE.fullmatch(text)
    width, height = (float(value) for value in found.groups()) if found else (math.nan, math.nan)
    if not (found and math.isfinite(width * height) and width > 0 and height > 0):
        raise AreaError(f"MACRO {cell} in {path} has a garbled SIZE on line {sizes[0] + 1}: {text!r}")
    return width, height


def macro_pins(path, cell):
    """Names of the pins of a macro."""
    words = [line.split("#", 1)[0].split() for line in path.read_text(encoding="utf-8").splitlines()]
    inside, pins = False, []
    for line in words:
        if line == ["MACRO", cell]:
            inside = True
        elif inside and line == ["END", cell]:
            return pins
        elif inside and line[:1] == ["PIN"] and len(line) == 2:
            pins.append(line[1])
    raise AreaError(f"LEF file {path} has no complete MACRO {cell}")


def subcircuit_ports(path, cell):
    """Ports of a subcircuit of an extracted netlist, with continuation lines joined."""
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise AreaError(f"cannot read the netlist {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise AreaError(f"the netlist {path} has no subcircuit {cell}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=f"Area of {DYN_CELL} over that of {KIT_CELL}")
    parser.add_argument("--dyn-lef", type=Path, default=DYN_LEF, help=f"LEF file of {DYN_CELL}")
    parser.add_argument("--kit-lef", type=Path, help=f"LEF file of {KIT_CELL}, by default the kit's under $PDK_ROOT")
    parser.add_argument("--netlist", type=Path,
                        help=f"extracted netlist of {DYN_CELL}, by default $SIGNOFF_NETLIST")
    options = parser.parse_args(arguments)

    try:
        # Locate the kit's LEF file
        kit_lef = options.kit_lef
        if kit_lef is None:
            if not os.environ.get("PDK_ROOT"):
                raise AreaError("PDK_ROOT is not set, so the kit's LEF file cannot be found")
            kit_lef = Path(os.environ["PDK_ROOT"]) / KIT_LEF

        # Compare the two areas
        dyn_width, dyn_height = macro_size(options.dyn_lef, DYN_CELL)
        kit_width, kit_height = macro_size(kit_lef, KIT_CELL)

        # Refuse a LEF whose pins are not the ports of the layout that was extracted
        netlist = options.netlist
        if netlist is None:
            if not os.environ.get("SIGNOFF_NETLIST"):
                raise AreaError("SIGNOFF_NETLIST is not set and no --netlist was given, so the "
                                "LEF cannot be checked against the extracted layout")
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
        ports = subcircuit_ports(netlist, DYN_CELL)
        pins = macro_pins(options.dyn_lef, DYN_CELL)
        if sorted(ports) != sorted(pins):
            raise AreaError(f"the LEF pins of {DYN_CELL} ({' '.join(sorted(pins))}) are not the "
                            f"ports of its extracted netlist ({' '.join(sorted(ports))})")
    except AreaError as error:
        print(f"area_ratio: {error}", file=sys.stderr)
        return 1

    dyn_area = dyn_width * dyn_height
    kit_area = kit_width * kit_height
    print(f"dyn_area_um2 = {dyn_area:.6g}")
    print(f"kit_area_um2 = {kit_area:.6g}")
    print(f"ratio = {dyn_area / kit_area:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
