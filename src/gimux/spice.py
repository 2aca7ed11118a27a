"""ngspice runner"""

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

# ngspice goes on after most failures, so its output is searched for them
FAILURE = re.compile(r"^\s*(error|fatal)", re.IGNORECASE)
ABORT = re.compile(r"simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class SimulationError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).is_dir():
        raise SimulationError(f"PDK_ROOT must point at a folder holding {KIT}, not {root!r}")
    return Path(root)


def workers():
    """The cores this process may run on, which taskset may have narrowed below the machine's count."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def environment():
    return dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")


def prepare(folder):
    """Make a run folder with the kit's .spiceinit and one simulation thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SimulationError(f"{init}: the kit's .spiceinit is missing")
    shutil.copyfile(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as file:
        # ngspice starts two OpenMP threads for the OSDI models unless told otherwise
        file.write("\nset num_threads=1\n")
    return folder


class Ngspice:
    """One ngspice process in pipe mode, fed scripts one at a time."""

    # processes started by this Python process
    started = 0

    def __init__(self, folder):
        self.folder = prepare(folder)
        self.count = 0
        Ngspice.started += 1
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=self.folder, env=environment(), text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.log = open(self.folder / "ngspice.log", "w")

    def source(self, name, text, aborts=False):
        """Write a deck or script, source it and return what ngspice printed.

        With aborts, a transient that stops short is left to the caller, which
        must find it in the waveform it wrote.
        """
        self.count += 1
        (self.folder / name).write_text(text)
        sentinel = f"@@gimux {self.count} done"
        self.process.stdin.write(f"source {name}\necho {sentinel}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == sentinel:
                break
            lines.append(line)
        else:
            raise SimulationError(f"{self.folder / name}: ngspice stopped before the script ended")
        errors = [line.strip() for line in lines if FAILURE.search(line) or (ABORT.search(line) and not aborts)]
        if errors:
            raise SimulationError(f"{self.folder / name}: {errors[0]}")
        return lines

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()
        return self.process.returncode

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        if self.process.poll() is None and exc[0] is not None:
            self.process.kill()
            self.process.wait()
            self.log.close()
            return False
        if self.close() != 0 and exc[0] is None:
            raise SimulationError(f"{self.folder}: ngspice exited with {self.process.returncode}")
        return False
