import argparse
import sys

from . import blocks, design, extracted, layoutcheck, montecarlo, netlist, oppoints, pelgrom, plots, predict, prediction, size, tables, worst_step


RUNS = {
    "tables": tables.command,
    "pelgrom": pelgrom.command,
    "predict": predict.command,
    "design-tables": size.tables_command,
    "check-optimum": size.check_command,
    "check-worst-step": worst_step.command,
    "mc500": montecarlo.mc500,
    "op-points": oppoints.command,
    "size": size.command,
    "plots": plots.command,
    "prediction-mc": prediction.record_command,
    "check-prediction": prediction.check_command,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bohgainstepsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    render = commands.add_parser("netlist", help="render the block's SPICE netlist from a design file")
    render.add_argument("design")
    render.add_argument("-o", "--output", help="the netlist (default: build/netlist/NAME.spice of the design's block)")
    layout = commands.add_parser("layout", help="draw the block's cells as GDS")
    layout.add_argument("design")
    layout.add_argument("-o", "--output", default="build/gds")
    layout.add_argument("--bbox", action="store_true", help="print each cell's bounding box and write no GDS")
    units = commands.add_parser("check-extracted", help="check that an extracted netlist keeps every unit a separate device")
    units.add_argument("design")
    units.add_argument("cell", nargs="?", help="a cell of the design's block (default: each checked cell of the last sign-off run)")
    units.add_argument("netlist", nargs="?", help="the cell's extracted netlist (with a cell)")
    rings = commands.add_parser("check-layout", help="check guard rings and row dummies in GDS files")
    rings.add_argument("design")
    rings.add_argument("gds", nargs="+")
    tables.add_command(commands)
    pelgrom.add_command(commands)
    predict.add_commands(commands)
    worst_step.add_command(commands)
    montecarlo.add_command(commands)
    oppoints.add_command(commands)
    prediction.add_commands(commands)
    size.add_command(commands)
    plots.add_command(commands)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "netlist":
            output = arguments.output or f"build/netlist/{blocks.of(design.load(arguments.design)).NAME}.spice"
            print(netlist.write(arguments.design, output))
        elif arguments.command == "layout":
            from .layout import top
            top.main(arguments.design, arguments.output, arguments.bbox)
        elif arguments.command == "check-extracted":
            sizing = design.load(arguments.design)
            block = blocks.of(sizing)
            if arguments.cell and not arguments.netlist:
                raise extracted.ExtractedError(f"{arguments.cell}: name its extracted netlist too")
            checked = blocks.part(block, "extracted").CELLS
            if arguments.cell and arguments.cell not in checked:
                raise extracted.ExtractedError(f"{arguments.cell}: not a checked cell of {block.NAME} ({', '.join(checked)})")
            jobs = ([(arguments.cell, arguments.netlist)] if arguments.cell else
                    [(cell, f"build/signoff/{block.NAME}/netlists/{cell}.spice") for cell in checked])
            failed = False
            for cell, path in jobs:
                problems, count = extracted.check_file(path, sizing, cell)
                for problem in problems:
                    print(f"{path}: {problem}")
                print(f"{cell}: {count} devices, {'fails' if problems else 'every unit a separate device of the unit size'}")
                failed = failed or bool(problems)
            return 1 if failed else 0
        elif arguments.command == "check-layout":
            sizing = design.load(arguments.design)
            failed = False
            for path in arguments.gds:
                problems, rows = layoutcheck.check(path, sizing)
                for problem in problems:
                    print(f"{path}: {problem}")
                print(f"{path}: {len(rows)} rows of matched units, {'fails' if problems else 'rings closed and every row ends in dummies'}")
                failed = failed or bool(problems)
            return 1 if failed else 0
        else:
            return RUNS[arguments.command](arguments)
    except (blocks.BlockError, design.DesignError, extracted.ExtractedError, layoutcheck.LayoutCheckError, montecarlo.MonteCarloError,
            prediction.PredictionError, predict.PredictError, plots.PlotError) as error:
        print(f"bohgainstepsizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
