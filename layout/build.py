"""Build the layouts of the library."""

import argparse
import importlib.util
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from layout import magic

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def cell_names():
    return sorted(path.parent.name for path in ROOT.glob("cells/*/cell.toml"))


def load_generator(cell):
    path = ROOT / "cells" / cell / f"{cell}.py"
    if not path.is_file():
        raise magic.MagicError(f"{cell}: no layout source at {path.relative_to(ROOT)}")
    spec = importlib.util.spec_from_file_location(f"cells_{cell}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_tcl(cell):
    """Write build/tcl/CELL.tcl from the cell's layout source."""
    module = load_generator(cell)
    drawing = module.draw()
    generator = f"cells/{cell}/{cell}.py"
    path = BUILD / "tcl" / f"{cell}.tcl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(drawing.tcl(generator))
    return path, drawing


def restore_psd_band(mag_path, drawing):
    """Write the pSD band back into the .mag, because Magic saves the property empty."""
    value = dict(drawing.properties).get("MASKHINTS_PSD")
    if value is None:
        return
    internal = " ".join(str(int(round(float(number) * 100))) for number in value.split())
    text = mag_path.read_text()
    text, count = re.subn(r"^string MASKHINTS_PSD.*$", f"string MASKHINTS_PSD {internal}",
                          text, flags=re.MULTILINE)
    if count != 1:
        raise magic.MagicError(f"{mag_path}: no MASKHINTS_PSD line to restore")
    mag_path.write_text(text)


def build(cell):
    print(f"[layout] {cell}: writing Tcl", flush=True)
    tcl, drawing = write_tcl(cell)
    print(f"[layout] {cell}: running Magic", flush=True)
    views = magic.run(tcl, cell, BUILD / "magic" / cell)
    for view, path in views.items():
        target = BUILD / view / path.name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, target)
    restore_psd_band(BUILD / "mag" / f"{cell}.mag", drawing)
    print(f"[layout] {cell}: views in build/mag, build/gds and build/lef", flush=True)
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to build (default: every cell)")
    parser.add_argument("--tcl-only", action="store_true", help="write the Tcl and stop")
    args = parser.parse_args(argv)
    cells = args.cells or cell_names()
    if not cells:
        print("[layout] no cells found under cells/", file=sys.stderr)
        return 1
    try:
        if args.tcl_only:
            for cell in cells:
                write_tcl(cell)
            return 0
        with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
            list(pool.map(build, cells))
    except (magic.MagicError, ValueError) as error:
        print(f"[layout] FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
