"""Write a vtref netlist with the curvature correction added inside subckt vtref."""
import argparse
import re
import sys
from pathlib import Path

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
RES = "sky130_fd_pr__res_xhigh_po_0p69"
RES_L = 6.12
MIRROR = "w=2 l=20"            # one unit of P1 to P3
CASCODE = "w=32 l=2"           # one unit of P4 to P6


def string(name, top, bottom, units, prefix):
    nodes = [top] + [f"{prefix}{index}" for index in range(1, units)] + [bottom]
    return [f"X{name}_{index + 1} {nodes[index]} {nodes[index + 1]} vss {RES} l={RES_L:g}" for index in range(units)]


def stacks(name, gate, drain, units):
    lines = []
    for index in range(1, units + 1):
        lines.append(f"X{name}1_{index} {name.lower()}s {gate} vdd vdd {PFET} {MIRROR}")
    for index in range(1, units + 1):
        lines.append(f"X{name}2_{index} {drain} a {name.lower()}s vdd {PFET} {CASCODE}")
    return lines


def correction(knobs):
    lines = ["", "* CURVATURE CORRECTION"]

    lines.append("* sense feed, units of each mirror stage")
    lines += stacks("PS", "a", "xd", knobs.sense_feed)

    lines.append("* sense device at N1's density, its gate on the top of Rx")
    lines.append(f"XNS xd x vss vss {NFET} w=2 l={knobs.pair_l or 1:g}")

    lines.append("* loop amplifier and mirror reference")
    lines.append(f"XNA pg xd vss vss {NFET} w={knobs.amp_w:g} l={knobs.amp_l:g}")
    lines += stacks("PG", "pg", "pg", knobs.reference_units)

    lines.append("* drive into Rx")
    lines += stacks("PX", "pg", "x", knobs.rx_mirror)
    lines += string("RX", "x", "vss", knobs.rx_units, "rx")

    lines.append("* copy into n3")
    lines += stacks("PK", "pg", "n3", knobs.copy_units)

    if knobs.comp_cap_units:
        lines.append("* compensation of the loop, series resistor and lvt gate capacitance")
        lines += string("RC", "xd", "xc", knobs.comp_res_units, "rc")
        for index in range(1, knobs.comp_cap_units + 1):
            lines.append(f"XCC_{index} vss xc vss vss {NFET} w={knobs.cap_w:g} l={knobs.cap_l:g}")
    return lines


def ladder(r1_units, r2_base, scale, taps=32):
    # Every unit of R1 and R2 becomes scale units in series, so the ratios stay
    r1 = r1_units * scale
    lines = [f"XR1_{index} {'src2' if index == 1 else f'r1_{index - 1}'} {'vss' if index == r1 else f'r1_{index}'} vss {RES} l={RES_L:g}"
             for index in range(1, r1 + 1)]
    nodes = ["n3"] + [f"r2_{index}" for index in range(1, r2_base * scale)] + ["t0"]
    for tap in range(1, taps):
        nodes += [f"t{tap - 1}_{index}" for index in range(1, scale)] + [f"t{tap}"]
    lines += [f"XR2_{index + 1} {nodes[index]} {nodes[index + 1]} vss {RES} l={RES_L:g}" for index in range(len(nodes) - 1)]
    return lines


def rewrite_ladder(text, r1_units, r2_base, scale):
    body = re.compile(r"^XR[12]_\d+ .*\n", re.MULTILINE)
    first = body.search(text)
    if first is None:
        raise SystemExit("no R1 or R2 unit in the netlist")
    text = text[:first.start()] + "@LADDER@\n" + body.sub("", text[first.start():])
    text = text.replace("@LADDER@", "\n".join(ladder(r1_units, r2_base, scale)))
    return text


def rewrite_replica(text, units):
    unit = re.compile(r"^XRN_\d+ .*\n", re.MULTILINE)
    first = unit.search(text)
    if first is None:
        raise SystemExit("no RN unit in the netlist")
    nodes = ["rn0"] + [f"rn{index}" for index in range(1, units)] + ["vss"]
    lines = [f"XRN_{index + 1} {nodes[index]} {nodes[index + 1]} vss {RES} l=61.2" for index in range(units)]
    text = text[:first.start()] + "@REPLICA@\n" + unit.sub("", text[first.start():])
    return text.replace("@REPLICA@", "\n".join(lines))


def rewrite_n3(text, units):
    unit = re.compile(r"^XN3_\d+ (n3 n3 vss vss \S+ .*)\n", re.MULTILINE)
    first = unit.search(text)
    if first is None:
        raise SystemExit("no N3 unit in the netlist")
    lines = [f"XN3_{index} {first[1]}" for index in range(1, units + 1)]
    text = text[:first.start()] + "@N3@\n" + unit.sub("", text[first.start():])
    return text.replace("@N3@", "\n".join(lines))


def rewrite_pair(text, length, n1_units):
    start = text.index(".subckt vtref_pair")
    end = text.index(".ends vtref_pair")
    lines = []
    for line in text[start:end].splitlines():
        match = re.match(r"^X(N1|N2|D)_?(\d+) ", line)
        if match and n1_units:
            limit = {"N1": n1_units, "N2": 8 * n1_units, "D": 10 ** 6}[match[1]]
            if int(match[2]) > limit:
                continue
        if match and length:
            line = re.sub(r" l=\S+$", f" l={length:g}", line)
        lines.append(line)
    return text[:start] + "\n".join(lines) + "\n" + text[end:]


def set_param(text, name, value):
    pattern = re.compile(rf"\b{name}=\S+")
    if not pattern.search(text):
        raise SystemExit(f"the netlist has no {name}")
    return pattern.sub(f"{name}={value}", text, count=1)


def build(text, knobs):
    if knobs.r1_units or knobs.r2_base or knobs.scale > 1:
        r1 = knobs.r1_units or 12
        base = knobs.r2_base or 25
        text = rewrite_ladder(text, r1, base, knobs.scale)
        text = set_param(text, "vtref_r1_units", r1)
        text = set_param(text, "vtref_r2_units", base + 31)
        text = rewrite_replica(text, knobs.rn_units or round(16 * r1 * knobs.scale / 12))
        if knobs.scale > 1:
            # the benches read the ladder in units of one code step
            text = text.replace("* ladder units and nominal code for the benches",
                                f"* ladder units and nominal code for the benches, in steps of {knobs.scale} units")
    if knobs.pair_l or knobs.n1_units:
        text = rewrite_pair(text, knobs.pair_l, knobs.n1_units)
    if knobs.n3_units:
        text = rewrite_n3(text, knobs.n3_units)
    if knobs.nominal_code is not None:
        text = set_param(text, "vtref_nominal_code", knobs.nominal_code)
    if knobs.copy_units:
        end = text.find(".ends vtref\n")
        if end < 0:
            raise SystemExit("the netlist has no .ends vtref")
        text = text[:end] + "\n".join(correction(knobs)) + "\n" + text[end:]
    _, _, rest = text.partition("\n")
    return f"* vtref: curvature variant written by benches/study/curvature/variant.py, do not edit\n* {' '.join(sys.argv[1:])}\n{rest}"


def arguments(argv=None):
    parser = argparse.ArgumentParser(prog="variant.py")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--copy-units", type=int, default=0, help="PMOS stacks into n3 (0: no correction)")
    parser.add_argument("--rx-units", type=int, default=80, help="Rx in units of l 6.12 um")
    parser.add_argument("--sense-feed", type=int, default=1, help="PMOS stacks feeding the sense device")
    parser.add_argument("--rx-mirror", type=int, default=4, help="PMOS stacks into Rx")
    parser.add_argument("--reference-units", type=int, default=1, help="PMOS stacks of the mirror reference")
    parser.add_argument("--amp-w", type=float, default=1.0)
    parser.add_argument("--amp-l", type=float, default=2.0)
    parser.add_argument("--comp-cap-units", type=int, default=0, help="lvt gate capacitors on the sense drain")
    parser.add_argument("--cap-w", type=float, default=10.0)
    parser.add_argument("--cap-l", type=float, default=10.0)
    parser.add_argument("--comp-res-units", type=int, default=10, help="series resistor in units of l 6.12 um")
    parser.add_argument("--r1-units", type=int, default=0, help="R1 in steps of the ratio (units when scale is 1)")
    parser.add_argument("--r2-base", type=int, default=0, help="R2 below tap 0, in steps of the ratio (units when scale is 1)")
    parser.add_argument("--scale", type=int, default=1, help="series units for each unit of R1, R2 and RN")
    parser.add_argument("--rn-units", type=int, default=0, help="replica string units of l 61.2 um (default 16 R1/12)")
    parser.add_argument("--pair-l", type=float, default=0, help="length of N1, N2 and the sense device (default 1 um)")
    parser.add_argument("--n1-units", type=int, default=0, help="N1 units, N2 eight times as many")
    parser.add_argument("--n3-units", type=int, default=0, help="N3 units of W 2 um (default as in the netlist)")
    parser.add_argument("--nominal-code", type=int)
    return parser.parse_args(argv)


def main(argv=None):
    knobs = arguments(argv)
    text = build(knobs.netlist.read_text(), knobs)
    knobs.out.parent.mkdir(parents=True, exist_ok=True)
    knobs.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
