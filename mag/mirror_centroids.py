import argparse
import itertools
import math
import sys

import klayout.db as kdb

from gds_read import LayoutError, inner_point, layer_region, read_flat, read_labels

# SKY130 GDS LAYERS
DIFFUSION = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
CONDUCTORS = [(66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)]  # licon to metal3
LABELLED = (67, 68, 69, 70)  # li and metal1 to metal3, text on purpose 5 or 16
TEXT_PURPOSES = (5, 16)

PORTS = ("a", "g", "s1", "s2", "s3", "s7", "t31", "vcn", "vdd")
ROLES = {  # gate, then drain and source either way round
    "P1": ("a", {"s1", "vdd"}),
    "P2": ("a", {"s2", "vdd"}),
    "P3": ("a", {"s3", "vdd"}),
    "P7": ("a", {"s7", "vdd"}),
    "P4": ("a", {"g", "s1"}),
    "P5": ("a", {"a", "s2"}),
    "P6": ("a", {"t31", "s3"}),
    "P8": ("a", {"vcn", "s7"}),
    "dummy": ("vdd", {"vdd"}),
}
MIRROR = ("P1", "P2", "P3", "P7")
MATCHED = ("P1", "P2", "P3")


# CONNECTIVITY
def extract(layout, top):
    """Every gate with its centre, size, the net of its poly and the nets of the diffusion on either side."""
    connect = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    diffusion = layer_region(layout, top, DIFFUSION)
    poly = layer_region(layout, top, POLY)
    gates = (diffusion & poly).merged()
    if gates.is_empty():
        raise LayoutError("no gate (poly over diffusion) in the layout")
    sides = (diffusion - poly).merged()

    connect.register(sides, "sides")
    connect.register(poly, "poly")
    taps = layer_region(layout, top, TAP)
    connect.register(taps, "taps")
    stack = []
    for number, gds_layer in enumerate(CONDUCTORS):
        index = layout.find_layer(*gds_layer)
        stack.append(connect.make_layer(index, f"layer{number}") if index is not None else connect.make_layer(f"layer{number}"))
    for lower in (sides, poly, taps):
        connect.connect(lower, stack[0])
    for lower, upper in zip(stack, stack[1:]):
        connect.connect(lower, upper)
    for layer in (sides, poly, taps, *stack):
        connect.connect(layer)
    connect.extract_netlist()

    def net_at(layer, point):
        net = connect.probe_net(layer, point)
        return None if net is None else net.cluster_id

    labels = read_labels(layout, top, LABELLED, TEXT_PURPOSES, lambda number: stack[CONDUCTORS.index((number, 20))], net_at)
    missing = [port for port in PORTS if port not in labels]
    if missing:
        raise LayoutError(f"no label {', '.join(missing)}")
    names = {}
    for name, net in labels.items():
        if net in names:
            raise LayoutError(f"labels {names[net]} and {name} are on one net")
        names[net] = name

    units = []
    for gate in gates.each():
        box = gate.bbox()
        x, y = box.center().x * layout.dbu, box.center().y * layout.dbu
        size = (box.width(), box.height())
        ends = sides.interacting(kdb.Region(gate))
        nets = [names.get(net_at(sides, inner_point(side)), "unlabelled") for side in ends.each()]
        if len(nets) != 2:
            raise LayoutError(f"the gate at ({x:.3f}, {y:.3f}) has {len(nets)} diffusion sides")
        gate_net = names.get(net_at(poly, inner_point(gate)), "unlabelled")
        units.append((x, y, size, gate_net, set(nets)))
    return units


def classify(units):
    """Unit places by role, and the gate sizes of the dummies drawn like a P1 unit."""
    roles = {role: [] for role in ROLES}
    gate_sizes = {role: [] for role in ROLES}
    for x, y, size, gate, nets in units:
        role = next((name for name, (wanted_gate, wanted) in ROLES.items() if gate == wanted_gate and nets == wanted), None)
        if role is None:
            raise LayoutError(f"the unit at ({x:.3f}, {y:.3f}) has gate {gate} and sides {' '.join(sorted(nets))}, "
                              "which is no unit of the mirror")
        roles[role].append((x, y))
        gate_sizes[role].append(size)
    for role in MIRROR:
        if not roles[role]:
            raise LayoutError(f"no {role} unit")
    return roles, gate_sizes


def unit_pitch(roles, gate_sizes):
    """The least distance between two units of the mirror array, its dummies included."""
    places = [place for role in MIRROR for place in roles[role]]
    places += [place for place, size in zip(roles["dummy"], gate_sizes["dummy"]) if size in gate_sizes["P1"]]
    if len(places) < 2:
        raise LayoutError("a mirror array of one unit has no pitch")
    return min(math.dist(a, b) for a, b in itertools.combinations(places, 2))


def centroid(places):
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


def um(value):
    return f"{round(value, 3) + 0.0:8.3f}"


# REPORT
def main(argv=None):
    parser = argparse.ArgumentParser(description="gate centroids of P1, P2, P3 and P7 in a built vtref_mirror GDS")
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)

    try:
        roles, gate_sizes = classify(extract(*read_flat(arguments.gds)))
        pitch = unit_pitch(roles, gate_sizes)
    except LayoutError as error:
        print(f"mirror_centroids: {arguments.gds}: {error}", file=sys.stderr)
        return 2

    counts = ", ".join(f"{role} {len(roles[role])}" for role in ROLES)
    print(f"{arguments.gds}: {counts} units, unit pitch {pitch:.3f} um")
    print(f"{'part':<6} {'units':>5} {'x (um)':>8} {'y (um)':>8}")
    centres = {}
    for role in MIRROR:
        centres[role] = centroid(roles[role])
        print(f"{role:<6} {len(roles[role]):5d} {um(centres[role][0])} {um(centres[role][1])}")

    status = 0
    for first, second in itertools.combinations(MATCHED, 2):
        distance = math.dist(centres[first], centres[second])
        if distance > pitch:
            print(f"FAIL: the gate centroids of {first} and {second} are {distance:.3f} um apart, "
                  f"more than one unit pitch ({pitch:.3f} um)")
            status = 1
        else:
            print(f"PASS: the gate centroids of {first} and {second} are {distance:.3f} um apart, "
                  f"within one unit pitch ({pitch:.3f} um)")
    return status


if __name__ == "__main__":
    sys.exit(main())
