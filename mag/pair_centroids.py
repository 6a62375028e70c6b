import argparse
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

ROLES = {  # drain and source nets, either way round
    "N1": {"n1d", "vss"},
    "N2": {"n2d", "src2"},
}
LIMIT = 0.1  # um between the gate centroids of N1 and N2
SAME = 0.005  # um, one grid step


# CONNECTIVITY
def extract(layout, top):
    """Every gate with the nets of its poly and of the diffusion on either side, and the net of every label."""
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
    names = {}
    for name, net in labels.items():
        if net in names:
            raise LayoutError(f"labels {names[net]} and {name} are on one net")
        names[net] = name

    units = []
    for gate in gates.each():
        box = gate.bbox()
        x, y = box.center().x * layout.dbu, box.center().y * layout.dbu
        ends = sides.interacting(kdb.Region(gate))
        nets = [names.get(net_at(sides, inner_point(side)), "unlabelled") for side in ends.each()]
        if len(nets) != 2:
            raise LayoutError(f"the gate at ({x:.3f}, {y:.3f}) has {len(nets)} diffusion sides")
        gate_net = names.get(net_at(poly, inner_point(gate)), "unlabelled")
        units.append((x, y, gate_net, set(nets)))
    return units


def classify(units):
    roles = {"N1": [], "N2": [], "dummy": []}
    for x, y, gate, nets in units:
        if gate == "vss" and nets == {"vss"}:
            roles["dummy"].append((x, y))
            continue
        role = next((name for name, wanted in ROLES.items() if nets == wanted), None)
        if gate != "g" or role is None:
            raise LayoutError(f"the unit at ({x:.3f}, {y:.3f}) has gate {gate} and sides {' '.join(sorted(nets))}, "
                              "which is neither N1, N2 nor a dummy")
        roles[role].append((x, y))
    for role in ("N1", "N2"):
        if not roles[role]:
            raise LayoutError(f"no {role} unit")
    return roles


def centroid(places):
    return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


def mirrored(places, centre):
    """Places with no partner mirrored through the centre."""
    lonely = []
    for x, y in places:
        partner = (2 * centre[0] - x, 2 * centre[1] - y)
        if not any(math.dist(partner, other) <= SAME for other in places):
            lonely.append((x, y))
    return lonely


def um(value):
    return f"{round(value, 3) + 0.0:8.3f}"


# REPORT
def main(argv=None):
    parser = argparse.ArgumentParser(description="gate centroids of N1 and N2 in a built vtref_pair GDS")
    parser.add_argument("gds")
    arguments = parser.parse_args(argv)

    try:
        roles = classify(extract(*read_flat(arguments.gds)))
    except LayoutError as error:
        print(f"pair_centroids: {arguments.gds}: {error}", file=sys.stderr)
        return 2

    every = [place for places in roles.values() for place in places]
    xs, ys = [x for x, _ in every], [y for _, y in every]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    print(f"{arguments.gds}: N1 {len(roles['N1'])} units, N2 {len(roles['N2'])}, dummies {len(roles['dummy'])}")
    print(f"{'part':<8} {'units':>5} {'x (um)':>8} {'y (um)':>8}")
    print(f"{'array':<8} {len(every):5d} {um(centre[0])} {um(centre[1])}")
    for role in ("N1", "N2"):
        x, y = centroid(roles[role])
        print(f"{role:<8} {len(roles[role]):5d} {um(x)} {um(y)}")

    status = 0
    lonely = mirrored(roles["N1"], centre)
    if lonely:
        print(f"FAIL: {len(lonely)} N1 units have no N1 unit mirrored through the array centre, first at "
              f"({lonely[0][0]:.3f}, {lonely[0][1]:.3f})")
        status = 1
    else:
        print("PASS: every N1 unit has an N1 unit mirrored through the array centre")
    offset = math.dist(centroid(roles["N1"]), centroid(roles["N2"]))
    if offset > LIMIT:
        print(f"FAIL: the gate centroids of N1 and N2 are {offset:.3f} um apart, more than {LIMIT} um")
        status = 1
    else:
        print(f"PASS: the gate centroids of N1 and N2 are {offset:.3f} um apart, within {LIMIT} um")
    return status


if __name__ == "__main__":
    sys.exit(main())
