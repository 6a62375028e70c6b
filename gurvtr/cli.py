import argparse
import shutil
import sys
from pathlib import Path

from gurvtr import netlist

SCHEMATIC_NETLIST = Path("netlist/schematic/vtref.spice")
BUILD_NETLIST = Path("build/netlist/vtref.spice")
LATER_STEPS = ("extract", "size", "trim", "datasheet")


def check_netlist(arguments) -> int:
    problems = netlist.check_file(arguments.path)
    for problem in problems:
        print(problem)
    if problems:
        print(f"{arguments.path}: {len(problems)} problem(s)")
        return 1

    for subckt in netlist.read(arguments.path).subckts.values():
        print(f"{subckt.name}: {len(subckt.ports)} ports, {len(subckt.instances)} instances")
    print(f"{arguments.path}: no problems")
    return 0


def build_netlist(arguments) -> int:
    if check_netlist(argparse.Namespace(path=SCHEMATIC_NETLIST)) != 0:
        return 1
    BUILD_NETLIST.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(SCHEMATIC_NETLIST, BUILD_NETLIST)
    print(f"wrote {BUILD_NETLIST}")
    return 0


def not_written(arguments) -> int:
    print(f"gurvtr {arguments.command}: not written yet", file=sys.stderr)
    return 2


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="gurvtr", description="Sizing of the vtref threshold-voltage reference on sky130A")
    commands = parser.add_subparsers(dest="command", required=True)

    checker = commands.add_parser("check-netlist", help="check a SPICE netlist against the vtref rules")
    checker.add_argument("path", type=Path)
    checker.set_defaults(action=check_netlist)

    builder = commands.add_parser("netlist", help=f"check {SCHEMATIC_NETLIST} and copy it to {BUILD_NETLIST}")
    builder.set_defaults(action=build_netlist)

    for step in LATER_STEPS:
        commands.add_parser(step, help="not written yet").set_defaults(action=not_written)

    arguments = parser.parse_args(argv)
    return arguments.action(arguments)
