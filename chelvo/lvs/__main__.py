# ======================================================================
# __main__.py   Command line of the LVS audit
# ======================================================================

import argparse
import pathlib
import sys

from chelvo.lvs.files import LvsError
from chelvo.lvs.inputs import read_inputs
from chelvo.lvs.report import COMMAND, counted, report
from chelvo.lvs.rules import audit, instance_counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chelvo.lvs",
                                     description="Own checks on the block's device-level LVS.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("audit", help="audit the extracted and source netlists and netgen's report")
    run.add_argument("--layout", default="build/lvs/chelvo_block.spice",
                     help="Magic's hierarchical netlist of the block")
    run.add_argument("--alone", default="build/lvs/alone", help="folder of cells extracted alone (CELL.spice)")
    run.add_argument("--source", default="build/block/final.v", help="the routed block's Verilog netlist")
    run.add_argument("--schematics", nargs="+", required=True, help="the cells' schematics")
    run.add_argument("--gds", default="build/block/final.gds", help="the routed block's GDS")
    run.add_argument("--setup", default="netgen/chelvo_setup.tcl", help="netgen setup")
    run.add_argument("--json", default="build/lvs/chelvo_block.json", help="netgen's JSON report")
    run.add_argument("--log", default="build/lvs/netgen.log", help="netgen's console log")
    run.add_argument("--comparison", default="build/lvs/chelvo_block.out", help="netgen's comparison output")
    run.add_argument("--netgen-folder", default=".", help="folder that netgen ran in")
    run.add_argument("--report", type=pathlib.Path, default=pathlib.Path("build/reports/lvs_audit.txt"),
                     help="report to write")
    args = parser.parse_args(argv)

    # A run that cannot read every input leaves no report, so that no earlier one stands for it
    args.report.unlink(missing_ok=True)
    try:
        inputs = read_inputs(args.layout, args.alone, args.source, args.schematics, args.gds,
                             args.setup, args.json, args.log, args.comparison, args.netgen_folder)
    except LvsError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 2

    findings = audit(inputs, args.setup)
    args.report.parent.mkdir(parents=True, exist_ok=True)
    args.report.write_text(report(inputs, findings))
    for finding in findings:
        print(finding)
    counts = instance_counts(inputs)
    state = f"FAIL, {counted(findings)}" if findings else "pass"
    print(f"{COMMAND}: {state}; {len(counts)} masters, {sum(row[0] for row in counts.values())} instances; "
          f"netgen: {inputs.log.verdict} Report in {args.report}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
