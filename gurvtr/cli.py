import argparse
import shutil
import sys
from pathlib import Path

from gurvtr import corners, extract, fits, headroom, ngspice, netlist
from gurvtr.kit import KitError

SCHEMATIC_NETLIST = Path("netlist/schematic/vtref.spice")
BUILD_NETLIST = Path("build/netlist/vtref.spice")
LATER_STEPS = ("size", "trim", "datasheet")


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


def extract_devices(arguments) -> int:
    try:
        return extract.extract(
            corner_names=arguments.corners,
            device_names=arguments.devices,
            workers=arguments.jobs,
            per_point=arguments.time_per_point,
            note=arguments.note,
            command=" ".join(["gurvtr", *arguments.words]),
        )
    except (KitError, corners.CornerError, extract.ExtractError, fits.FitError, ngspice.NgspiceError) as error:
        print(f"gurvtr extract: {error}", file=sys.stderr)
        return 1


def check_headroom(arguments) -> int:
    try:
        return headroom.run(schematic=arguments.schematic)
    except (KitError, corners.CornerError, headroom.HeadroomError, ngspice.NgspiceError) as error:
        print(f"gurvtr headroom: {error}", file=sys.stderr)
        return 1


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

    extractor = commands.add_parser("extract", help="characterise the unit devices at every corner of the limits file")
    extractor.add_argument("--corners", nargs="+", metavar="NAME", help="corners of signoff/vtref.limits.toml (default: all)")
    extractor.add_argument("--devices", nargs="+", metavar="NAME", choices=sorted(extract.DEVICES), help="devices (default: all)")
    extractor.add_argument("--jobs", type=int, default=2, metavar="N", help="ngspice runs at a time (default: 2)")
    extractor.add_argument("--time-per-point", type=int, default=0, metavar="N", help="also time N single-point runs for comparison")
    extractor.add_argument("--note", type=Path, metavar="PATH", help="write the engineering note (every device and corner only)")
    extractor.set_defaults(action=extract_devices)

    margins = commands.add_parser("headroom", help="saturation margins and mirror errors of the schematic at every corner")
    margins.add_argument("--schematic", type=Path, default=headroom.SCHEMATIC, metavar="PATH",
                         help=f"netlist to judge (default: {headroom.SCHEMATIC})")
    margins.set_defaults(action=check_headroom)

    for step in LATER_STEPS:
        commands.add_parser(step, help="not written yet").set_defaults(action=not_written)

    words = list(sys.argv[1:] if argv is None else argv)
    arguments = parser.parse_args(words)
    arguments.words = words
    return arguments.action(arguments)
