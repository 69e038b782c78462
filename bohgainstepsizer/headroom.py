import os
import re
import subprocess
import sys
from pathlib import Path

from . import blocks, netlist

MARGIN = re.compile(r"^margin (\d) (\S+) (\S+)\s*$")


class HeadroomError(Exception):
    pass


def match(schematic, extracted):
    """{schematic path: extracted device} by type, gate net and the diffusion pair in either order,
    then by one diffusion on an expected net for what is left."""
    free = list(extracted)
    found = {}
    for exact in (True, False):
        for device in schematic:
            key = "/".join(device[0])
            if key in found:
                continue
            model, gate, diffusions = device[1], device[3], {device[2], device[4]}
            for candidate in free:
                pair = {candidate[2], candidate[4]}
                if candidate[1] == model and candidate[3] == gate and (pair == diffusions if exact else pair & diffusions):
                    found[key] = candidate
                    free.remove(candidate)
                    break
    missing = ["/".join(device[0]) for device in schematic if "/".join(device[0]) not in found]
    if missing:
        raise HeadroomError(f"no extracted device matches {', '.join(missing[:5])}" + (f" and {len(missing) - 5} more" if len(missing) > 5 else ""))
    return found


def probe(device, quantity):
    return f"@m.xdut.{'.'.join(device[0])}.m{device[1]}[{quantity}]"


def deck(block, header, cells, drive, devices):
    lines = [f"* headroom of {block.NAME}", f".include {header}", f".include {cells}", drive, ".control", "op",
             "let level = v(vdd)", 'set high = "$&level"']
    for setting in range(block.SETTINGS):
        lines += setting_lines(block, setting)
        lines.append("op")
        for name, device in devices:
            if block.signal(name, setting) is None:
                lines.append(f"let margin = abs({probe(device, 'vds')}) - {probe(device, 'vdsat')}")
                lines.append(f'echo "margin {setting} {name} $&margin"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def code_lines(block, setting):
    """The control lines that set the code sources of a bench (the block's CODE_SOURCES) for a setting,
    after 'set high' holds the supply's level."""
    levels = block.code(setting)
    return [f"alter {source} dc = {'$high' if level else 0}" for source, level in zip(block.CODE_SOURCES, levels, strict=True)]


def setting_lines(block, setting):
    """The control lines that put a bench at a setting: the block's own, else its code sources'."""
    own = getattr(block, "setting_lines", None)
    return own(setting) if own else code_lines(block, setting)


def drive_lines(block, path):
    text = path.read_text()
    body = text.split("\n", 1)[1] if "\n" in text else ""
    if ".control" not in body:
        raise HeadroomError(f"{path}: no .control section, so the drive can't be read")
    drive = body.split(".control")[0]
    if not re.search(rf"(?mi)^xdut\s.*\s{block.NAME}\s*$", drive):
        raise HeadroomError(f"{path}: no instance xdut of {block.NAME}")
    return drive


def margins(log, expected):
    found = {}
    for line in log.splitlines():
        hit = MARGIN.match(line.strip())
        if hit:
            try:
                found[(int(hit[1]), hit[2])] = float(hit[3]) * 1e3
            except ValueError:
                raise HeadroomError(f"ngspice gave no margin for {hit[2]} at setting {hit[1]}: {line.strip()!r}") from None
    missing = [key for key in expected if key not in found]
    if missing:
        raise HeadroomError(f"ngspice printed no margin for {len(missing)} devices, the first {missing[0][1]} at setting {missing[0][0]}")
    return found


def run(block, header, cells, folder, schematic=None, drive=None):
    folder = Path(folder)
    schematic = schematic or block.SCHEMATIC
    drive = drive or block.BENCHES / "gain.sp"
    for path in (header, cells, schematic, drive):
        if not Path(path).is_file():
            raise HeadroomError(f"{path}: no such file")
    try:
        wanted = netlist.flatten(Path(schematic).read_text(), block.NAME, str(schematic))
        built = netlist.flatten(Path(cells).read_text(), block.NAME, str(cells))
    except netlist.NetlistError as error:
        raise HeadroomError(str(error)) from None
    signal = [device for device in wanted if any(block.signal("/".join(device[0]), setting) is None for setting in range(block.SETTINGS))]
    matched = match(signal, built)
    devices = [("/".join(device[0]), matched["/".join(device[0])]) for device in signal]
    text = deck(block, Path(header).resolve(), Path(cells).resolve(), drive_lines(block, Path(drive)), devices)
    (folder / "headroom.sp").write_text(text)
    (folder / "headroom.cmd").write_text("ngspice -b headroom.sp\n")
    done = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "headroom.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"^\s*(error|fatal)\b", line, re.I)]
    if done.returncode or errors:
        raise HeadroomError(f"ngspice failed on {folder / 'headroom.sp'}: {(errors or ['exit code %d' % done.returncode])[0].strip()}")
    expected = [(setting, name) for setting in range(block.SETTINGS) for name, _ in devices
                if block.signal(name, setting) is None]
    found = margins(log, expected)
    rows = [(setting, name, matched[name][0], found[(setting, name)]) for setting, name in expected]
    (folder / "headroom.csv").write_text("setting,schematic,extracted,margin_mv\n" +
                                          "".join(f"{s},{n},{'/'.join(e)},{m:.3f}\n" for s, n, e, m in rows))
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"headroom: name the block, one of {', '.join(blocks.names())}", file=sys.stderr)
        return 2
    try:
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = os.environ.get("SIGNOFF_DIR", ".")
    except KeyError as error:
        print(f"headroom: {error.args[0]} is not set; run this bench from signoff", file=sys.stderr)
        return 2
    try:
        rows = run(blocks.get(argv[0]), header, cells, folder)
    except (HeadroomError, blocks.BlockError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    for setting, name, _, margin in rows:
        print(f"sat_margin_mv = {margin:.3f}")
    worst = min(rows, key=lambda row: row[3])
    print(f"worst margin {worst[3]:.1f} mV: {worst[1]} at setting {worst[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
