import tomllib
from pathlib import Path

MIN_NFET_W = 0.42
MIN_PFET_W = 0.42
MIN_L = 0.15
# written by the sizer beside the design and not read back
IGNORED = ("predicted",)


class DesignError(Exception):
    pass


def check_sizes(path, nfets, pfets):
    """Raises naming the file where a transistor of [(name, w, l)] lies below the kit's least width or length."""
    for found, least in ((nfets, MIN_NFET_W), (pfets, MIN_PFET_W)):
        for name, w, l in found:
            if w < least:
                raise DesignError(f"{path}: {name} w = {w:g} um is below the kit's {least:g} um")
            if l < MIN_L:
                raise DesignError(f"{path}: {name} l = {l:g} um is below the kit's {MIN_L:g} um")


def read(path):
    """The tables of a TOML design file; a missing or garbled file raises naming it."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path}: cannot read the design file ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not a valid TOML design file ({error})") from None


def block_of(data, path):
    """The block that a design file's name names."""
    from . import blocks
    name = data.get("name")
    if not isinstance(name, str):
        raise DesignError(f"{path}: no name of a block (one of {', '.join(blocks.names())})")
    try:
        return blocks.get(name)
    except blocks.BlockError as error:
        raise DesignError(f"{path}: {error}") from None


def load(path):
    """A design file read by the loader of the block it names."""
    data = read(path)
    return block_of(data, path).parse(data, str(path))


def parse(data, path="<design>"):
    return block_of(data, path).parse(data, path)


def number(table, key, where, integer=False):
    if key not in table:
        raise DesignError(f"{where}: missing key {key!r}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (integer and not isinstance(value, int)):
        kind = "an integer" if integer else "a number"
        raise DesignError(f"{where}: {key} = {value!r} is not {kind}")
    return value


def table(data, key, path, keys):
    found = data.get(key)
    if not isinstance(found, dict):
        raise DesignError(f"{path}: missing table [{key}]")
    unknown = sorted(set(found) - set(keys))
    if unknown:
        raise DesignError(f"{path} [{key}]: unknown key {unknown[0]!r}")
    return found


def sections(data, path, keys, integers=(), name=None):
    """{table: {key: value}} of a design file's tables, as keys names them: each value a float, or an int where
    integers names the key. An unknown table, a table of the wrong kind, a missing or unknown key, or a name
    other than the block's raises naming the file."""
    unknown = sorted(set(data) - {"name", *keys, *IGNORED})
    if unknown:
        raise DesignError(f"{path}: unknown key {unknown[0]!r}")
    if name is not None and data.get("name") != name:
        raise DesignError(f"{path}: name = {data.get('name')!r} is not {name!r}")
    for key in IGNORED:
        if key in data and not isinstance(data[key], dict):
            raise DesignError(f"{path}: {key} is not a table")
    found = {}
    for key, entries in keys.items():
        given = table(data, key, path, entries)
        values = {entry: number(given, entry, f"{path} [{key}]", integer=entry in integers) for entry in entries}
        found[key] = {entry: value if entry in integers else float(value) for entry, value in values.items()}
    return found
