"""Area estimate of a curvature variant from the footprints that gurvtr size uses."""
import argparse
import sys

import common  # noqa: F401  (puts the project on the path)
from gurvtr import size

MIRROR = (2.0, 20.0)
CASCODE = (32.0, 2.0)
CAP_FACTOR = 1.25              # ring share of the gate capacitors


def core(scale, pair_l, n1_units, n3_units, rn_units, r2_base):
    candidate = size.Candidate(pair_l=pair_l, n1_units=n1_units, k=8, n3_units=n3_units, n3_l=0.5, r1_units=12 * scale,
                               mirror_l=20.0, cascode_w=32.0, cascode_l=2.0, n4a_w=1.0, n4a_l=3.0, rn_units=rn_units)
    ladder = (r2_base + size.TAPS - 1) * scale
    return size.area_um2(candidate, base_units=ladder - size.TAPS + 1)


def generator(knobs):
    stacks = knobs.sense_feed + knobs.reference_units + knobs.rx_mirror + knobs.copy_units
    parts = {
        "pmos stacks": size.PMOS_FACTOR * stacks * (size.slot(*MIRROR) + size.slot(*CASCODE)),
        "sense and amplifier": size.NMOS_SMALL_FACTOR * (size.slot(2.0, knobs.pair_l) + size.slot(knobs.amp_w, knobs.amp_l)),
        "gate capacitors": CAP_FACTOR * knobs.comp_cap_units * size.slot(knobs.cap_w, knobs.cap_l),
        "rx": size.RES_UNIT_UM2 * knobs.rx_units,
        "rc": size.RES_UNIT_UM2 * knobs.comp_res_units if knobs.comp_cap_units else 0.0,
    }
    devices = {
        "pmos gate area": stacks * (MIRROR[0] * MIRROR[1] + CASCODE[0] * CASCODE[1]),
        "gate capacitor area": knobs.comp_cap_units * knobs.cap_w * knobs.cap_l,
    }
    return parts, devices


def main(argv=None):
    parser = argparse.ArgumentParser(prog="area.py")
    parser.add_argument("--scale", type=int, default=1)
    parser.add_argument("--pair-l", type=float, default=1.0)
    parser.add_argument("--n1-units", type=int, default=4)
    parser.add_argument("--n3-units", type=int, default=2)
    parser.add_argument("--rn-units", type=int, default=16)
    parser.add_argument("--sense-feed", type=int, default=1)
    parser.add_argument("--r2-base", type=int, default=25)
    parser.add_argument("--copy-units", type=int, default=0)
    parser.add_argument("--rx-units", type=int, default=0)
    parser.add_argument("--rx-mirror", type=int, default=4)
    parser.add_argument("--reference-units", type=int, default=1)
    parser.add_argument("--amp-w", type=float, default=1.0)
    parser.add_argument("--amp-l", type=float, default=2.0)
    parser.add_argument("--comp-cap-units", type=int, default=0)
    parser.add_argument("--cap-w", type=float, default=10.0)
    parser.add_argument("--cap-l", type=float, default=10.0)
    parser.add_argument("--comp-res-units", type=int, default=0)
    knobs = parser.parse_args(argv)

    sized = core(1, 1.0, 4, 2, 16, 25)
    changed = core(knobs.scale, knobs.pair_l, knobs.n1_units, knobs.n3_units, knobs.rn_units, knobs.r2_base)
    print(f"sized block: {sized['total']:.0f} um2 with wiring")
    print(f"core after the change: {changed['total']:.0f} um2 with wiring, "
          + ", ".join(f"{name} {value:.0f}" for name, value in changed["parts"].items()))
    total = changed["total"]
    if knobs.copy_units:
        parts, devices = generator(knobs)
        added = size.WIRING_FACTOR * sum(parts.values())
        total += added
        print(f"correction: {added:.0f} um2 with wiring, " + ", ".join(f"{name} {value:.0f}" for name, value in parts.items()))
        print("drawn gate area: " + ", ".join(f"{name} {value:.0f} um2" for name, value in devices.items()))
    print(f"whole block: {total:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
