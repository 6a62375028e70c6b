import argparse
import json

import klayout.db as kdb

NETS = {  # drain, gate, source
    "P1": ("s1", "a", "vdd"),
    "P2": ("s2", "a", "vdd"),
    "P3": ("s3", "a", "vdd"),
    "P7": ("s7", "a", "vdd"),
    "P4": ("g", "a", "s1"),
    "P5": ("a", "a", "s2"),
    "P6": ("t31", "a", "s3"),
    "P8": ("vcn", "a", "s7"),
    "dummy": ("vdd", "vdd", "vdd"),
}
RAILS = ("a", "g", "s1", "s2", "s3", "s7", "t31", "vcn", "vdd")


def main():
    parser = argparse.ArgumentParser(description="small GDS of mirror units for the centroid tests")
    parser.add_argument("spec", help='JSON: "units" as [role, x, y] or [[drain, gate, source], x, y] in um, '
                        'optional "omit" labels')
    parser.add_argument("gds")
    arguments = parser.parse_args()
    spec = json.load(open(arguments.spec))
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vtref_mirror")
    layer = {name: layout.layer(*number) for name, number in {
        "diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
        "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "m2_text": (69, 5)}.items()}

    def paint(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(kdb.DBox(x1, y1, x2, y2))

    def square(names, x, y, half):
        for name in names:
            paint(name, x - half, y - half, x + half, y + half)

    units = [(NETS[role] if isinstance(role, str) else tuple(role), x, y) for role, x, y in spec["units"]]
    # straps rise straight to the rails, so no two units share an x
    xs = sorted(x for _, x, _ in units)
    if any(b - a < 2.0 for a, b in zip(xs, xs[1:])):
        raise SystemExit("units must be at least 2 um apart in x")
    rail_y = {net: max(y for _, _, y in units) + 2.0 + 0.5 * index for index, net in enumerate(RAILS)}
    left, right = xs[0] - 2.0, xs[-1] + 2.0

    # UNITS
    for (drain, gate, source), x, y in units:
        paint("diff", x - 0.9, y - 0.5, x + 0.9, y + 0.5)
        paint("poly", x - 0.2, y - 0.7, x + 0.2, y + 1.2)
        for net, contact_x, contact_y in ((drain, x - 0.55, y), (gate, x, y + 0.95), (source, x + 0.55, y)):
            square(["licon", "mcon"], contact_x, contact_y, 0.085)
            square(["li"], contact_x, contact_y, 0.1)
            paint("m1", contact_x - 0.07, contact_y - 0.1, contact_x + 0.07, rail_y[net] + 0.1)
            square(["via1"], contact_x, rail_y[net], 0.075)

    # RAILS
    for net, y in rail_y.items():
        paint("m2", left, y - 0.1, right, y + 0.1)
        if net not in spec.get("omit", []):
            top.shapes(layer["m2_text"]).insert(kdb.DText(net, left + 0.5, y))

    layout.write(arguments.gds)


if __name__ == "__main__":
    main()
