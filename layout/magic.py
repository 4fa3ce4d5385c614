"""Magic batch runner."""

import shutil
import subprocess
from pathlib import Path

from layout import pdk

VIEWS = {"mag": ".mag", "gds": ".gds", "lef": ".lef"}


class MagicError(RuntimeError):
    pass


def kit_magicrc():
    return pdk.kit_path("libs.tech/magic/ihp-sg13g2.magicrc", "the kit's magicrc", MagicError)


def run(script, cell, run_dir, magic="magic", rcfile=None, timeout=600):
    """Run one generated Tcl script in its own folder and return the views it wrote."""
    script = Path(script)
    run_dir = Path(run_dir)
    if not script.is_file():
        raise MagicError(f"{cell}: no Tcl script at {script}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(script, run_dir / f"{cell}.tcl")

    # Wrap the script so that a Tcl error stops Magic with a non-zero exit
    (run_dir / "run.tcl").write_text(
        "if {[catch {source " + cell + ".tcl} message]} {\n"
        "    puts \"Tcl error: $message\"\n"
        "    exit 3\n"
        "}\n"
        "quit -noprompt\n")

    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile or kit_magicrc()), "run.tcl"]
    log_path = run_dir / "magic.log"
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=timeout)
    except FileNotFoundError:
        raise MagicError(f"{cell}: the command {magic} is not installed")
    except subprocess.TimeoutExpired:
        raise MagicError(f"{cell}: Magic did not finish within {timeout} s, see {log_path}")
    if result.returncode != 0:
        raise MagicError(f"{cell}: Magic exited with {result.returncode}, see {log_path}:\n"
                         + _tail(log_path))

    # Check every view
    views = {}
    for view, suffix in VIEWS.items():
        path = run_dir / f"{cell}{suffix}"
        if not path.is_file() or path.stat().st_size == 0:
            raise MagicError(f"{cell}: Magic wrote no {view} view, see {log_path}:\n" + _tail(log_path))
        views[view] = path
    return views


def _tail(path, lines=15):
    text = Path(path).read_text(errors="replace").splitlines()
    return "\n".join(text[-lines:])
