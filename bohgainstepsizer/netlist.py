import re
from pathlib import Path

from . import design as design_module
from . import files

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
# kit resistors and capacitors, which carry no transistor
PASSIVES = ("sky130_fd_pr__res_high_po", "sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__cap_mim_m3_1")


def passive(model):
    """The kit's resistor or capacitor that a model names, under its own name or, as Magic extracts a resistor of
    one of the kit's fixed widths, under the fixed-width name (sky130_fd_pr__res_high_po_0p35); else None."""
    return next((name for name in PASSIVES if model == name or re.fullmatch(rf"{name}_\d+p\d+", model)), None)


def render(design, source):
    """The netlist of a loaded design, from its block's template."""
    from . import blocks
    return blocks.of(design).render(design, source)


def write(design_path, output):
    design = design_module.load(design_path)
    text = render(design, Path(design_path).as_posix())
    return files.write_text(output, text)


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


class NetlistError(Exception):
    pass


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def flatten(text, top, where):
    """[(path, model, drain, gate, source, body, w, l)] of every kit FET under the subcircuit top; kit resistors and
    capacitors are passed over.
    Inner nets are named by their instance path joined with '_', as in the extracted netlist."""
    circuits = {}
    current = None
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            circuits[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0].lower() == "x":
            circuits[current][1].append(line.lower())
    if top not in circuits:
        raise NetlistError(f"{where}: no subcircuit {top}")
    found = []

    def expand(name, nets, path, depth):
        if depth > 10:
            raise NetlistError(f"{where}: subcircuit {name} calls itself")
        ports, body = circuits[name]
        for line in body:
            positional = [word for word in line.split() if "=" not in word]
            instance, nodes, model = positional[0], positional[1:-1], positional[-1]
            mapped = [nets.get(node, "_".join(path + [node])) for node in nodes]
            if model in circuits:
                inner_ports = circuits[model][0]
                if len(inner_ports) != len(mapped):
                    raise NetlistError(f"{where}: {instance} gives {len(mapped)} nodes to {model}, which has {len(inner_ports)}")
                expand(model, dict(zip(inner_ports, mapped)), path + [instance], depth + 1)
            elif model in (NFET, PFET):
                if len(mapped) != 4:
                    raise NetlistError(f"{where}: can't read the device line {line.strip()!r}")
                parameters = instance_parameters(line)
                try:
                    w, l = float(parameters["w"]), float(parameters["l"])
                except (KeyError, ValueError):
                    raise NetlistError(f"{where}: {instance} has no readable w and l") from None
                found.append((path + [instance], model, *mapped, w, l))
            elif not passive(model):
                raise NetlistError(f"{where}: {instance} calls {model}, which is neither a subcircuit here nor a kit FET")

    expand(top, {port: port for port in circuits[top][0]}, [], 0)
    return found
