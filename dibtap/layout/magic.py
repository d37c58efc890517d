"""Magic batch runs."""

import os
import shutil
import subprocess
from pathlib import Path

DONE = "dibtap-layout-done"
FAILED = "dibtap-layout-error"


class LayoutError(Exception):
    """A layout step that failed."""


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise LayoutError(f"no Magic start-up file {path}")
    return path


def run_magic(body, folder, name):
    """Run a Tcl body in batch Magic and fail on any Tcl error."""
    command = shutil.which("magic")
    if command is None:
        raise LayoutError("magic is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{name}.tcl"
    log = folder / f"{name}.log"

    # Wrap the body so that a Tcl error ends the run with a marker
    script.write_text(
        f"# {name}: written by dibtap.layout\n"
        "if {[catch {\n"
        f"{body}\n"
        "} message]} {\n"
        f"    puts \"{FAILED}: $message\"\n"
        "    quit -noprompt\n"
        "}\n"
        f"puts \"{DONE}\"\n"
        "quit -noprompt\n"
    )
    process = subprocess.run(
        [command, "-dnull", "-noconsole", "-rcfile", str(rcfile()), script.name],
        cwd=folder,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    log.write_text(process.stdout)
    for line in process.stdout.splitlines():
        if line.startswith(FAILED):
            raise LayoutError(f"{script}: {line[len(FAILED) + 2:]} (see {log})")
    if process.returncode != 0 or DONE not in process.stdout:
        raise LayoutError(f"{script}: Magic did not finish (exit {process.returncode}, see {log})")
    return process.stdout
