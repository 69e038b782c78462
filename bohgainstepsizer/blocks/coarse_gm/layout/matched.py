from ..design import GROUPS


def instances(design, cell):
    """The devices of one cell of the block {instance: device}, as the template writes them."""
    from .. import devices
    return {device.instance: device for device in devices(design) if device.cell == cell}


def groups(count):
    """Each Gm group's units, a unit once for each of its count places: [[unit, ...]] from Gm1 to Gm4."""
    found, first = [], 0
    for size in GROUPS:
        found.append(list(range(first, first + size)) * count)
        first += size
    return found
