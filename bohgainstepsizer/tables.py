import math
import os
import sys
from pathlib import Path

import numpy as np
from spicelib import RawRead, SimRunner
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import files, spice

KIT = "sky130"
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
VGS = np.round(np.arange(100) * 0.02, 6)
VDS = np.array([0.0, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.3, 0.6, 0.9, 1.2, 1.8])
VSB = np.round(np.arange(9) * 0.1, 6)
MAIN = {"vgs": VGS, "vds": VDS, "vsb": VSB}
# A group switch has its gate on vdd and drops a few mV, or is off with its gate at 0 V under a floating
# source; no look-up falls between 0 V and 1.58 V of its gate, where the table holds no point.
SWITCH = {"vgs": np.concatenate([[0.0], np.round(1.58 + np.arange(22) * 0.02, 6)]),
          "vds": VDS[VDS <= 0.9], "vsb": np.array([0.0, 0.1])}
WIDTHS = (0.5, 1.0, 2.0)
LENGTHS = (0.15, 0.5, 1.0, 2.0)
GEOMETRIES = tuple((w, l) for w in WIDTHS for l in LENGTHS)
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdb")
PARAMETERS = QUANTITIES + ("cgso", "cgdo", "cgbo", "capbd")
AXES = ("vgs", "vds", "vsb")
FORMAT = 1
SIGNS = ("a pfet's axes are magnitudes: vgs is VSG, vds is VSD and vsb is VBS; id, vth and vdsat are "
         "positive for a conducting device of either type, id flowing from source to drain in a pfet")


class TableError(Exception):
    pass


def models(process, kit=KIT):
    """The lines of the kit's section of a process, each include written out in full."""
    if kit != KIT:
        raise TableError(f"kit {kit!r} is not supported: the tables are made for {KIT} only")
    try:
        return spice.models(process)
    except spice.SpiceError as error:
        raise TableError(str(error)) from None


def instance(device, number):
    return f"m.x{number}.m{DEVICES[device]}"


def deck(device, process, temperature, geometries=GEOMETRIES, axes=MAIN):
    """One DC sweep of every geometry: a source j counts through the gate voltages inside, and a
    second source k through the (VSB, VDS) pairs outside; pwl sources turn the counts into exact
    gate, drain and body voltages, so an axis need not be evenly spaced."""
    sign = 1 if device == "nfet" else -1
    pairs = [(vsb, vds) for vsb in axes["vsb"] for vds in axes["vds"]]
    gate = ", ".join(f"{step}, {sign * vgs:g}" for step, vgs in enumerate(axes["vgs"]))
    drain = ", ".join(f"{step}, {sign * vds:g}" for step, (_, vds) in enumerate(pairs))
    body = ", ".join(f"{step}, {-sign * vsb:g}" for step, (vsb, _) in enumerate(pairs))
    lines = [f"* gm/id table of {DEVICES[device]}, {process}, {temperature} C",
             ".include models.spice",
             f".temp {temperature}",
             "vj j 0 0",
             "vk k 0 0",
             f"bg g 0 v = pwl(v(j), {gate})",
             f"bd d 0 v = pwl(v(k), {drain})",
             f"bb b 0 v = pwl(v(k), {body})"]
    for number, (w, l) in enumerate(geometries, 1):
        lines.append(f"x{number} d g 0 b {DEVICES[device]} w={w:g} l={l:g}")
    lines.append(".save v(g) v(d) v(b)")
    for number in range(1, len(geometries) + 1):
        lines.append(".save " + " ".join(f"@{instance(device, number)}[{name}]" for name in PARAMETERS))
    lines += [f".dc vj 0 {len(axes['vgs']) - 1} 1 vk 0 {len(pairs) - 1} 1", ".end", ""]
    return "\n".join(lines)


def stem(device, process, temperature):
    return f"{device}_{process}_{temperature:g}"


def table_path(folder, device, process, temperature):
    return Path(folder, stem(device, process, temperature) + ".npz")


def raw_traces(raw):
    """A raw file read by spicelib and its traces by lower-case name, @-probes without their i() or v()."""
    data = RawRead(raw, traces_to_read="*", verbose=False)
    traces = {}
    for trace in data.get_trace_names():
        key = trace.lower()
        if key[:3] in ("i(@", "v(@") and key.endswith(")"):
            key = key[2:-1]
        traces[key] = trace
    return data, traces


def read(raw, device, geometries=GEOMETRIES, axes=MAIN):
    """{quantity: array [geometry, vsb, vds, vgs]} from a deck's raw file, with the capacitances
    made terminal totals. ngspice reports a pfet's id, vth and vdsat in the device's own sense,
    positive when it conducts, so they are checked rather than turned."""
    try:
        data, traces = raw_traces(raw)
        shape = (len(axes["vsb"]), len(axes["vds"]), len(axes["vgs"]))
        points = math.prod(shape)

        def wave(key):
            if key not in traces:
                raise TableError(f"{raw}: no trace {key}")
            values = np.asarray(data.get_trace(traces[key]).get_wave(), dtype=float)
            if values.size != points:
                raise TableError(f"{raw}: {values.size} points of {key}, {points} expected")
            return values.reshape(shape)

        sign = 1 if device == "nfet" else -1
        expected = {"v(g)": sign * axes["vgs"][None, None, :], "v(d)": sign * axes["vds"][None, :, None],
                    "v(b)": -sign * axes["vsb"][:, None, None]}
        for key, value in expected.items():
            if not np.allclose(wave(key), np.broadcast_to(value, shape), rtol=0, atol=1e-9):
                raise TableError(f"{raw}: {key} does not follow the table's axes")
        found = {name: [] for name in QUANTITIES}
        for number in range(1, len(geometries) + 1):
            probe = {name: wave(f"@{instance(device, number)}[{name}]") for name in PARAMETERS}
            if probe["id"][0, -1, -1] <= 0 or probe["vth"][0, -1, -1] <= 0:
                raise TableError(f"{raw}: id or vth of x{number} is not positive with the device on, so the signs are not those the tables expect")
            probe["cgg"] = probe["cgg"] + probe["cgso"] + probe["cgdo"] + probe["cgbo"]
            probe["cgs"] = probe["cgso"] - probe["cgs"]
            probe["cgd"] = probe["cgdo"] - probe["cgd"]
            probe["cdb"] = probe["capbd"] - probe["cdb"]
            for name in QUANTITIES:
                found[name].append(probe[name])
    except TableError:
        raise
    except Exception as error:
        raise TableError(f"{raw}: not a readable raw file ({error.__class__.__name__}: {error})") from None
    arrays = {name: np.stack(values) for name, values in found.items()}
    for name, values in arrays.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{raw}: {name} has values that are not finite")
    return arrays


def write(path, arrays):
    """Write through a temporary file in the same folder and rename, so a good table is replaced
    whole or not at all."""
    with files.replacing(path) as temporary:
        with open(temporary, "wb") as file:
            np.savez(file, **arrays)
    return Path(path)


def contents(device, process, temperature, quantities, geometries=GEOMETRIES, kit=KIT, axes=MAIN):
    return {"format": np.array(FORMAT), "kit": np.array(kit), "device": np.array(device),
            "model": np.array(DEVICES[device]), "process": np.array(process),
            "temperature": np.array(float(temperature)), "signs": np.array(SIGNS),
            "w": np.array([w for w, _ in geometries], dtype=float), "l": np.array([l for _, l in geometries], dtype=float),
            **{axis: np.array(axes[axis], dtype=float) for axis in AXES}, **quantities}


class FolderNGspice(NGspiceSimulator):
    """spicelib's NGspice class, run in the deck's own folder so that ngspice reads the .spiceinit
    there, with the compatibility mode left to .spiceinit and no time limit."""

    _compatibility_mode = None

    @classmethod
    def run(cls, netlist_file, cmd_line_switches=None, timeout=None, stdout=None, stderr=None, cwd=None, exe_log=False):
        return super().run(netlist_file, cmd_line_switches, None, stdout, stderr, Path(netlist_file).parent, exe_log)


def problems(folder, task):
    """What went wrong with one finished run, or None."""
    deck_file = folder / "run.sp"
    logs = [folder / "run.log", folder / "run.fail", folder / "run.exe.log"]
    text = "\n".join(log.read_text(errors="replace") for log in logs if log.is_file())
    errors = [line.strip() for line in text.splitlines() if spice.ERROR.search(line)]
    if task.retcode != 0 or errors:
        first = errors[0] if errors else (task.exception_text or f"exit code {task.retcode}")
        return f"{deck_file}: ngspice failed: {first}"
    if not (folder / "run.raw").is_file():
        return f"{deck_file}: ngspice wrote no raw file"
    return None


def build(folder="build/tables", processes=PROCESSES, temperatures=TEMPERATURES, devices=tuple(DEVICES),
          geometries=GEOMETRIES, parallel=None, kit=KIT, report=None, axes=MAIN):
    """Run one deck per device, process and temperature and write a table of each. Tables of the
    decks that ran are written even when others fail; the failures are raised together at the end."""
    folder = Path(folder)
    for device in devices:
        if device not in DEVICES:
            raise TableError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    parallel = parallel or os.cpu_count() or 1
    if parallel < 1:
        raise TableError(f"a parallel count of {parallel} runs nothing")

    # decks
    jobs = []
    texts = {process: models(process, kit) for process in processes}
    for device in devices:
        for process in processes:
            for temperature in temperatures:
                run_folder = folder / "runs" / stem(device, process, temperature)
                run_folder.mkdir(parents=True, exist_ok=True)
                for stale in ("run.raw", "run.log", "run.fail", "run.exe.log"):
                    (run_folder / stale).unlink(missing_ok=True)
                (run_folder / "models.spice").write_text(texts[process])
                (run_folder / "deck.sp").write_text(deck(device, process, temperature, geometries, axes))
                (run_folder / ".spiceinit").write_text(spice.SPICEINIT)
                (run_folder / "run.cmd").write_text("ngspice -b -o run.log -r run.raw run.sp\n")
                jobs.append((device, process, temperature, run_folder))

    # runs
    runner = SimRunner(simulator=FolderNGspice, parallel_sims=parallel, timeout=math.inf)
    tasks = [runner.run(run_folder / "deck.sp", run_filename="run.sp", exe_log=True) for *_, run_folder in jobs]

    # A task is a thread: joining it spares the one-second polls of wait_completion.
    for task in tasks:
        task.join()

    # tables
    written, failures = [], []
    for (device, process, temperature, run_folder), task in zip(jobs, tasks):
        problem = problems(run_folder, task)
        if problem is None:
            try:
                quantities = read(run_folder / "run.raw", device, geometries, axes)
            except TableError as error:
                problem = str(error)
        if problem:
            failures.append(problem)
            continue
        target = write(table_path(folder, device, process, temperature), contents(device, process, temperature, quantities, geometries, kit, axes))
        written.append(target)
        if report:
            report(target)
    if failures:
        raise TableError("\n".join(failures + [f"{len(failures)} of {len(jobs)} decks failed; their old tables are left as they were"]))
    return written


def command(arguments):
    try:
        written = build(arguments.output, arguments.processes, arguments.temperatures, arguments.devices,
                        parallel=arguments.parallel, kit=arguments.kit, report=print)
    except TableError as error:
        print(f"bohgainstepsizer: {error}", file=sys.stderr)
        return 1
    print(f"{len(written)} tables in {arguments.output}")
    return 0


def add_command(commands):
    parser = commands.add_parser("tables", help="sweep nfet_01v8 and pfet_01v8 with ngspice and write gm/ID tables")
    parser.add_argument("-o", "--output", default="build/tables")
    parser.add_argument("--processes", nargs="+", default=list(PROCESSES), choices=PROCESSES)
    parser.add_argument("--temperatures", nargs="+", type=int, default=list(TEMPERATURES))
    parser.add_argument("--devices", nargs="+", default=list(DEVICES), choices=tuple(DEVICES))
    parser.add_argument("--parallel", type=int, default=os.cpu_count(), help="ngspice runs at once (default: the machine's cores)")
    parser.add_argument("--kit", default=KIT)
    return parser
