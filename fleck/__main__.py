# ==============================================================================
# __main__.py    Command line of the sizing flow
# ==============================================================================

import argparse
import sys

from fleck.attenuator.render import (render_benches, render_block, render_plot_deck, render_stage,
                                     stage_extractor)
from fleck.attenuator.size import size_pi_stage
from fleck.attenuator.switch_table import load_switch_table
from fleck.design import load_block, load_design
from fleck.errors import FleckError
from fleck.record import load_record, write_record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fleck", description="Sizing of SKY130 RF passives")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="design input to design record")
    size.add_argument("design")
    size.add_argument("-o", "--record", required=True)
    size.add_argument("--runs", default="build/runs", help="folder of ngspice run folders")
    size.add_argument("--table", required=True, help="switch table of the nine corners")
    size.add_argument("--extract", metavar="CONFIG",
                      help="sign-off configuration for the extraction pass; without it the "
                           "loop stops at the schematic")

    render = commands.add_parser("render", help="design record to schematic and layout script")
    render.add_argument("record")
    render.add_argument("--schematic", required=True)
    render.add_argument("--layout", required=True)
    render.add_argument("--gds", required=True, help="GDS path that the layout script writes")

    block = commands.add_parser("render-block", help="block design input to schematic and layout script")
    block.add_argument("design")
    block.add_argument("--schematic", required=True)
    block.add_argument("--layout", required=True)
    block.add_argument("--stage-gds", required=True, help="GDS of the stage, as the layout script reads it")
    block.add_argument("--gds", required=True, help="GDS path that the layout script writes")

    benches = commands.add_parser("render-benches", help="block design input to its benches")
    benches.add_argument("design")
    benches.add_argument("--out", required=True, help="folder of the rendered benches")
    benches.add_argument("--plot", action="store_true",
                         help="only the sparam deck, with the sweep of the datasheet plots")

    args = parser.parse_args(argv)
    try:
        if args.command == "size":
            design = load_design(args.design)
            name, cell = design["design"]["name"], design["design"]["cell"]
            table = load_switch_table(args.table)
            extract = None
            if args.extract:
                extract = stage_extractor(args.extract, cell, design["design"]["kit"],
                                          f"{args.runs}/{name}/layouts")
            record = size_pi_stage(design, f"{args.runs}/{name}", table, extract)
            write_record(args.record, record, "size", args.design)
        elif args.command == "render-block":
            design = load_block(args.design)
            render_block(design, f"the {design['design']['cell']} design input",
                         args.schematic, args.layout, args.stage_gds, args.gds)
        elif args.command == "render-benches":
            design = load_block(args.design)
            name = f"the {design['design']['cell']} design input"
            if args.plot:
                render_plot_deck(design, name, args.out)
            else:
                render_benches(design, name, args.out)
        else:
            record = load_record(args.record)
            render_stage(record, f"the {record['design']['cell']} design record",
                         args.schematic, args.layout, args.gds)
    except FleckError as error:
        print(f"fleck: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
