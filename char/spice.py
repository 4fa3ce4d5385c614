"""ngspice runs of the characteriser."""

import os
import queue
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

from layout import pdk

OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# Accuracy of every transient, close to what signoff simulates with
OPTIONS = ".option noinit klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-13"


class SimulationError(RuntimeError):
    pass


def kit_root():
    return pdk.kit_path("libs.tech/ngspice", "the kit's ngspice folder", SimulationError,
                        folder=True)


def model_lines(corner):
    """The kit's model sections for a corner of signoff/dyn.limits.toml."""
    models = kit_root() / "models"
    sections = [
        ("cornerMOSlv.lib", f"mos_{corner['process']}"),
        ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
        ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
    ]
    lines = []
    for name, section in sections:
        path = models / name
        if not path.is_file():
            raise SimulationError(f"the kit's model file is missing: {path}")
        lines.append(f".lib {path} {section}")
    return lines


def spiceinit():
    osdi = kit_root() / "osdi"
    lines = ["* device models compiled for ngspice", "set num_threads=1"]
    for name in OSDI_MODELS:
        path = osdi / name
        if not path.is_file():
            raise SimulationError(f"the kit's compiled model is missing: {path}")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def header(title, corner, netlist):
    """Title, models, temperature and the cell's netlist of a deck."""
    lines = [f"* {title}"]
    lines += model_lines(corner)
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
              f".include {Path(netlist).resolve()}", OPTIONS]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="deck", ngspice="ngspice", timeout=900):
    """Run one deck with one thread in its own folder and return its printed log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except OSError as error:
        raise SimulationError(f"ngspice cannot be started: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: ngspice did not finish within {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {result.returncode}, see {name}.log")
    found = problem(log)
    if found:
        raise SimulationError(f"{path}: ngspice reported '{found}'")
    return log


def problem(log):
    """The first line of a log that reports an ngspice error, or None."""
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            return line.strip()
    return None


class Session:
    """One ngspice process in pipe mode, whose circuits stay loaded between runs.

    Every command is followed by an echoed marker, and the reply is read up to it, so a
    run that dies, stalls or reports an error fails at the command that caused it."""

    def __init__(self, folder, name="session", ngspice="ngspice", timeout=900):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit())
        self.log = self.folder / f"{name}.log"
        self.log.write_text("")
        self.timeout = timeout
        self.count = 0
        self.circuits = []
        self.current = None
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen([ngspice, "-p"], cwd=self.folder, env=environment,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise SimulationError(f"ngspice cannot be started: {error}") from error
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self.follow, daemon=True)
        self.reader.start()

    def follow(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, lines):
        """Send lines to ngspice and return what it printed up to their marker."""
        self.count += 1
        marker = f"@@done{self.count}"
        text = "\n".join(list(lines) + [f"echo {marker}"]) + "\n"
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (OSError, ValueError) as error:
            raise SimulationError(f"{self.folder}: ngspice stopped taking commands "
                                  f"({error}), see {self.log.name}") from error
        deadline = time.monotonic() + self.timeout
        reply = []
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0.0))
            except queue.Empty:
                self.close(kill=True)
                raise SimulationError(f"{self.folder}: ngspice did not answer within "
                                      f"{self.timeout} s, see {self.log.name}") from None
            if line is None:
                self.record(text, reply)
                raise SimulationError(f"{self.folder}: ngspice ended before it answered, "
                                      f"see {self.log.name}")
            if line.strip() == marker:
                break
            reply.append(line)
        self.record(text, reply)
        found = problem("".join(reply))
        if found:
            raise SimulationError(f"{self.folder}: ngspice reported '{found}'")
        return "".join(reply)

    def record(self, sent, reply):
        with self.log.open("a") as handle:
            handle.write(sent)
            handle.write("".join(reply))

    def load(self, deck, name):
        """Load a deck without a control section as a further circuit, and make it current.

        ngspice numbers its circuits from the newest, so the number of a circuit grows
        by one with each circuit loaded after it."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        self.command([f"source {path.name}"])
        self.circuits.append(name)
        self.current = name
        return name

    def select(self, name):
        """Make a loaded circuit the current one."""
        if name not in self.circuits:
            raise SimulationError(f"{self.folder}: no circuit {name} is loaded")
        if name != self.current:
            self.command([f"setcirc {len(self.circuits) - self.circuits.index(name)}"])
            self.current = name

    def close(self, kill=False):
        if self.process.poll() is None:
            if kill:
                self.process.kill()
            else:
                try:
                    self.process.stdin.write("quit\n")
                    self.process.stdin.close()
                except (OSError, ValueError):
                    pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close(kill=exception[0] is not None)


class Waves(dict):
    """Vectors of one waveform file by name, refusing a name that the file lacks."""

    def __init__(self, path, vectors):
        super().__init__(vectors)
        self.path = path

    def __missing__(self, name):
        raise SimulationError(f"{self.path}: ngspice wrote no vector {name}")


def read_wrdata(path):
    """Read a file of 'wrdata' with one time column and named vectors."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice wrote no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path}: the waveform file is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise SimulationError(f"{path}: the first line names no vectors: {lines[0][:60]!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SimulationError(f"{path}:{number}: {len(fields)} values where "
                                  f"{len(names)} vectors are named")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SimulationError(f"{path}:{number}: unreadable number ({error})") from error
    if len(rows) < 3:
        raise SimulationError(f"{path}: only {len(rows)} time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: the waveform holds a value that is not finite")
    return Waves(path, {name.lower(): data[:, index] for index, name in enumerate(names)})


def cores():
    """Cores that this process may run on, which a CPU affinity mask can limit."""
    count = os.process_cpu_count() if hasattr(os, "process_cpu_count") else os.cpu_count()
    return count or 1
