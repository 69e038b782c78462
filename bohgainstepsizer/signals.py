import re

GROUP = re.compile(r"^x(m1|m2|mc\d|mr|mb|s1|s2|sc\d)")
EXCLUDED = {
    "switch": "a source switch runs in triode by design",
    "off branch": "a unit of an unasserted branch carries no current and its source floats",
}


def group(instance):
    """The group of a schematic instance name of the template: m1, m2, mc0 to mc5, mr, mb, or a switch."""
    match = GROUP.match(instance.lower())
    if not match:
        raise ValueError(f"{instance} is no device of the block's template")
    return match[1]


def excluded(instance, setting):
    """None for a signal device of the setting, else the reason it is left out."""
    name = group(instance)
    if name in ("s1", "s2") or name.startswith("sc"):
        return EXCLUDED["switch"]
    if name.startswith("mc") and int(name[2:]) >= setting:
        return EXCLUDED["off branch"]
    return None
