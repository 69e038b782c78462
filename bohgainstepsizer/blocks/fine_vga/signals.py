import re

GROUP = re.compile(r"^x(m1|m2|mc\d|mr|mb|s1|s2|sc\d)")
EXCLUDED = {
    "switch": "a source switch runs in triode by design",
    "off branch": "a unit of an unasserted branch carries no current and its source floats",
    "decoder": "a device of the gain-code decoder switches rail to rail and carries no signal",
}


def group(path):
    """The group of a schematic device path of the template: m1, m2, mc0 to mc5, mr, mb, a switch, or the decoder."""
    parts = path.lower().split("/")
    if parts[0] == "xdecoder":
        return "decoder"
    match = GROUP.match(parts[-1])
    if not match:
        raise ValueError(f"{path} is no device of the block's template")
    return match[1]


def excluded(path, setting):
    """None for a signal device of the setting, else the reason it is left out."""
    name = group(path)
    if name == "decoder":
        return EXCLUDED["decoder"]
    if name in ("s1", "s2") or name.startswith("sc"):
        return EXCLUDED["switch"]
    if name.startswith("mc") and int(name[2:]) >= setting:
        return EXCLUDED["off branch"]
    return None
