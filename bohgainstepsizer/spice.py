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


LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
CORNER_FILE = re.compile(r"^(continuous/parameters_(res|cap)_\w+|rescap/\S+)\.spice$")


def library():
    """The kit's combined model library, checked to exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the kit's models can't be found")
    path = Path(root, LIBRARY)
    if not path.is_file():
        raise SpiceError(f"{path}: the kit's model library is missing")
    return path


def sections(path):
    """{name: [lines]} of every .lib section of the library."""
    found = {}
    for match in re.finditer(r"(?ms)^\.lib\s+(\S+)\s*$(.*?)^\.endl\b", path.read_text()):
        found[match[1]] = match[2].splitlines()
    return found


def includes(lines):
    return [line.split()[1].strip("'\"") for line in lines if line.split()[:1] == [".include"] and len(line.split()) == 2]


def passive_files(found, res, cap, path):
    """The resistor and capacitor files of the typical section whose res and cap corners are these."""
    wanted = {f"continuous/parameters_res_{res}.spice", f"continuous/parameters_cap_{cap}.spice"}
    for name, lines in found.items():
        files = includes(lines)
        if "continuous/parameters_fet_tt.spice" in files and wanted <= set(files) and not name.endswith("_mm"):
            return [name for name in files if CORNER_FILE.match(name)]
    raise SpiceError(f"{path}: no section holds resistors {res} with capacitors {cap}")


def models(process, res=None, cap=None):
    """The lines of the kit's section of a process ('tt', or 'tt_mm' with mismatch) with each include
    written out in full, as sign-off writes them. ngspice reads these in a fraction of the time that
    it takes over the same section through .lib. A res or cap corner swaps the section's resistor and
    capacitor files for those of the typical section of that corner."""
    path = library()
    found = sections(path)
    if process not in found:
        raise SpiceError(f"{path}: no section {process!r} in the model library")
    lines = found[process]
    if res or cap:
        places = [k for k, line in enumerate(lines) if includes([line]) and CORNER_FILE.match(includes([line])[0])]
        swapped = passive_files(found, res or "nom", cap or "nom", path)
        if len(places) != len(swapped):
            raise SpiceError(f"{path}: section {process!r} holds {len(places)} resistor and capacitor files, not {len(swapped)}")
        lines = list(lines)
        for place, name in zip(places, swapped):
            lines[place] = f".include {name}"
    text = [f"* the {process} section of {path}" + (f", resistors {res or 'nom'}, capacitors {cap or 'nom'}" if res or cap else "")]
    for line in lines:
        words = line.split()
        if words[:1] == [".param"]:
            text.append(line.strip())
        elif words[:1] == [".include"]:
            included = path.parent / includes([line])[0]
            if not included.is_file():
                raise SpiceError(f"{path}: section {process!r} includes {included}, which is missing")
            text.append(f".include {included}")
    return "\n".join(text) + "\n"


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
