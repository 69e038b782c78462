import re
from pathlib import Path

import jinja2

from . import design as design_module

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PORTS = "inp inn outp outn c0 c1 c2 c3 c4 c5 iref vdd vss".split()
HALVES = ("p", "n")


def render(design, source):
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("bohgainstepsizer", "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template("fine_vga.spice.j2")
    return template.render(d=design, source=source, halves=HALVES, nfet=NFET, pfet=PFET)


def write(design_path, output):
    design = design_module.load(design_path)
    text = render(design, Path(design_path).as_posix())
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_suffix(output.suffix + ".tmp")
    temporary.write_text(text)
    temporary.replace(output)
    return output


def subcircuits(text):
    """{name: (ports, [instance lines])} of a flat SPICE text."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def instance_parameters(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
