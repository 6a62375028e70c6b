import argparse
import math
import sys

import klayout.db as kdb

from gds_read import LayoutError, inner_point, layer_region, read_flat, read_labels

# SKY130 GDS LAYERS
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
CONDUCTORS = [(66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)]
LABELLED = (67, 68, 69, 70)  # li and metal1 to metal3, text on purpose 5 or 16
TEXT_PURPOSES = (5, 16)

NOMINAL_CODE = 21
CODES = (0, 21, 31)


class Unit:
    def __init__(self, x, y, nets):
        self.x = x
        self.y = y
        self.nets = nets
        self.role = None
        self.position = None


# CONNECTIVITY
def extract(layout, top):
    """Units with the nets at their two ends, and the net of every label."""
    connect = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    poly = layer_region(layout, top, POLY)
    bodies = (poly & layer_region(layout, top, POLY_RESISTOR)).merged()
    if bodies.is_empty():
        raise LayoutError("no resistor body (poly under 66/13) in the layout")
    heads = (poly - bodies).merged()

    connect.register(heads, "heads")
    stack = [heads]
    for number, gds_layer in enumerate(CONDUCTORS):
        index = layout.find_layer(*gds_layer)
        region = connect.make_layer(index, f"layer{number}") if index is not None else connect.make_layer(f"layer{number}")
        stack.append(region)
    for lower, upper in zip(stack, stack[1:]):
        connect.connect(lower, upper)
    for layer in stack:
        connect.connect(layer)
    connect.extract_netlist()

    def net_at(region, point):
        net = connect.probe_net(region, point)
        return None if net is None else net.cluster_id

    units = []
    for body in bodies.each():
        ends = heads.interacting(kdb.Region(body))
        nets = [net_at(heads, inner_point(head)) for head in ends.each()]
        box = body.bbox()
        x, y = box.center().x * layout.dbu, box.center().y * layout.dbu
        if len(nets) != 2:
            raise LayoutError(f"the resistor body at ({x:.3f}, {y:.3f}) has {len(nets)} ends")
        if None in nets:
            raise LayoutError(f"an end of the resistor body at ({x:.3f}, {y:.3f}) is on no net")
        units.append(Unit(x, y, nets))

    labels = read_labels(layout, top, LABELLED, TEXT_PURPOSES, lambda number: stack[1 + CONDUCTORS.index((number, 20))], net_at)
    return units, labels


# CHAINS
def walk(units, start, stop, name):
    """Units in series from net start, up to net stop or to the chain's open end."""
    chain = []
    nets = [start]
    net = start
    while net != stop:
        touching = [unit for unit in units if net in unit.nets]
        following = [unit for unit in touching if unit.role is None]
        if len(touching) > (1 if net == start else 2):
            raise LayoutError(f"{name} branches after unit {len(chain)}")
        if not following:
            break
        unit = following[0]
        unit.role = name
        unit.position = len(chain) + 1
        chain.append(unit)
        net = unit.nets[1] if unit.nets[0] == net else unit.nets[0]
        nets.append(net)
    if stop is not None and net != stop:
        raise LayoutError(f"{name} ends after {len(chain)} units without reaching vss")
    return chain, nets


def label_net(labels, name):
    if name not in labels:
        raise LayoutError(f"no label {name}")
    return labels[name]


def trace(units, labels, codes):
    vss = label_net(labels, "vss")
    r1, _ = walk(units, label_net(labels, "src2"), vss, "R1")
    r2, r2_nets = walk(units, label_net(labels, "n3"), None, "R2")
    if vss in r2_nets:
        raise LayoutError("R2 runs into vss")

    sections = {}
    for code in codes:
        tap = label_net(labels, f"t{code}")
        if tap not in r2_nets:
            raise LayoutError(f"t{code} is not on R2")
        sections[code] = r2[:r2_nets.index(tap)]

    for unit in units:
        if unit.role is None:
            if unit.nets[0] == unit.nets[1] == vss:
                unit.role = "dummy"
            else:
                raise LayoutError(f"the unit at ({unit.x:.3f}, {unit.y:.3f}) is in neither chain")
    return r1, r2, sections


def um(value):
    # round first, so a tiny negative prints as 0.000 and not -0.000
    return f"{round(value, 3) + 0.0:8.3f}"


def centroid(units):
    return (sum(unit.x for unit in units) / len(units), sum(unit.y for unit in units) / len(units))


def unit_pitch(units):
    return min(math.dist((a.x, a.y), (b.x, b.y)) for number, a in enumerate(units) for b in units[number + 1:])


# REPORT
def main(argv=None):
    parser = argparse.ArgumentParser(description="centroids of R1 and of the R2 sections in a built vtref_res GDS")
    parser.add_argument("gds")
    parser.add_argument("--codes", type=int, nargs="+", default=list(CODES))
    parser.add_argument("--nominal", type=int, default=NOMINAL_CODE)
    parser.add_argument("--units", action="store_true", help="list every unit with its chain and position")
    arguments = parser.parse_args(argv)
    codes = sorted(set(arguments.codes) | {arguments.nominal})

    try:
        units, labels = extract(*read_flat(arguments.gds))
        if len(units) < 2:
            raise LayoutError("fewer than two resistor units")
        r1, r2, sections = trace(units, labels, codes)
        for code, section in sections.items():
            if not section:
                raise LayoutError(f"the section up to t{code} holds no unit")
    except LayoutError as error:
        print(f"res_centroids: {arguments.gds}: {error}", file=sys.stderr)
        return 2

    pitch = unit_pitch(units)
    dummies = sum(unit.role == "dummy" for unit in units)
    print(f"{arguments.gds}: R1 {len(r1)} units, R2 {len(r2)}, dummies {dummies}, unit pitch {pitch:.3f} um")

    if arguments.units:
        print(f"{'unit':<8} {'x (um)':>8} {'y (um)':>8}")
        for unit in sorted(units, key=lambda unit: (unit.role, unit.position or 0, unit.x, unit.y)):
            name = unit.role if unit.role == "dummy" else f"{unit.role}_{unit.position}"
            print(f"{name:<8} {um(unit.x)} {um(unit.y)}")

    r1_x, r1_y = centroid(r1)
    print(f"{'part':<12} {'units':>5} {'x (um)':>8} {'y (um)':>8} {'dx (um)':>8} {'dy (um)':>8} {'off (um)':>8}")
    print(f"{'R1':<12} {len(r1):5d} {um(r1_x)} {um(r1_y)}")
    offsets = {}
    for code in codes:
        x, y = centroid(sections[code])
        offsets[code] = math.dist((x, y), (r1_x, r1_y))
        print(f"{'n3 to t' + str(code):<12} {len(sections[code]):5d} {um(x)} {um(y)} "
              f"{um(x - r1_x)} {um(y - r1_y)} {um(offsets[code])}")

    nominal = offsets[arguments.nominal]
    if nominal > pitch:
        print(f"FAIL: the section up to t{arguments.nominal} is {nominal:.3f} um from R1, more than the {pitch:.3f} um unit pitch")
        return 1
    print(f"PASS: the section up to t{arguments.nominal} is {nominal:.3f} um from R1, within the {pitch:.3f} um unit pitch")
    return 0


if __name__ == "__main__":
    sys.exit(main())
