import math
import os
import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|no such command|failed!", re.I)
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S*)", re.I)
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"


class SpiceError(Exception):
    pass


def models(process):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models can't be found")
    library = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise SpiceError(f"{library}: the kit's model library is missing")
    return f".lib {library} {process}\n"


def run(deck, folder):
    """Run one deck in a folder of its own with one thread. Returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.cmd").write_text("ngspice -b run.sp\n")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve())})
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {done.returncode}"
        raise SpiceError(f"{folder / 'run.sp'}: ngspice failed: {first}")
    return log


def values(log, where="the log"):
    """{name: [values]} of the 'name = number' lines; a line with no number raises."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            number = float(match[2])
        except ValueError:
            raise SpiceError(f"{where}: {match[1]} has no number: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise SpiceError(f"{where}: {match[1]} is {match[2]}")
        found.setdefault(match[1].lower(), []).append(number)
    return found
