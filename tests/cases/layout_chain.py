import argparse
import json

import klayout.db as kdb

HALF_W = 0.345
HALF_BODY = 3.0
HEAD = 1.0


def um_box(x1, y1, x2, y2):
    return kdb.DBox(x1, y1, x2, y2)


def main():
    parser = argparse.ArgumentParser(description="small resistor-chain GDS for the centroid tests")
    parser.add_argument("spec", help='JSON: "r1" and "r2" unit centres in um, "below_t0", '
                        'optional "omit" labels and "stray" units left unconnected')
    parser.add_argument("gds")
    arguments = parser.parse_args()
    spec = json.load(open(arguments.spec))
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("chain")
    layer = {name: layout.layer(*number) for name, number in {
        "poly": (66, 20), "body": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
        "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "m1_text": (68, 5)}.items()}

    def paint(name, box):
        top.shapes(layer[name]).insert(box)

    def square(names, x, y, half):
        for name in names:
            paint(name, um_box(x - half, y - half, x + half, y + half))

    every = spec["r1"] + spec["r2"] + spec.get("stray", [])
    # links leave each head straight up or down on metal1, so no two units share an x
    xs = sorted(x for x, y in every)
    if any(b - a < 1.0 for a, b in zip(xs, xs[1:])):
        raise SystemExit("units must be at least 1 um apart in x")
    top_track = max(y for x, y in every) + 6.0
    bottom_track = min(y for x, y in every) - 6.0

    # UNITS
    def head_y(unit, side):
        x, y = unit
        return y + (HALF_BODY + HEAD / 2) * (1 if side == "top" else -1)

    for x, y in every:
        paint("poly", um_box(x - HALF_W, y - HALF_BODY - HEAD, x + HALF_W, y + HALF_BODY + HEAD))
        paint("body", um_box(x - HALF_W, y - HALF_BODY, x + HALF_W, y + HALF_BODY))
        for side in ("top", "bot"):
            head = head_y((x, y), side)
            square(["licon", "mcon"], x, head, 0.085)
            square(["li", "m1"], x, head, 0.2)

    # LINKS
    # unit i enters at the bottom when i is odd, so the chain alternates
    link = 0
    labels = []
    for chain, first, last in (("r1", "src2", "vss"), ("r2", "n3", None)):
        units = spec[chain]
        labels.append((first, units[0][0], head_y(units[0], "bot")))
        for number, (a, b) in enumerate(zip(units, units[1:]), start=1):
            link += 1
            side = "top" if number % 2 else "bot"
            track = top_track + link if side == "top" else bottom_track - link
            for x, y in (a, b):
                head = head_y((x, y), side)
                paint("m1", um_box(x - 0.1, min(head, track), x + 0.1, max(head, track)))
                square(["m1", "via1", "m2"], x, track, 0.15)
            paint("m2", um_box(min(a[0], b[0]), track - 0.1, max(a[0], b[0]), track + 0.1))
        exit_side = "top" if len(units) % 2 else "bot"
        if last:
            labels.append((last, units[-1][0], head_y(units[-1], exit_side)))
            continue
        for tap in range(len(units) - spec["below_t0"] + 1):
            index = spec["below_t0"] + tap
            side = "top" if index % 2 else "bot"
            labels.append((f"t{tap}", units[index - 1][0], head_y(units[index - 1], side)))

    # LABELS
    for name, x, y in labels:
        if name not in spec.get("omit", []):
            top.shapes(layer["m1_text"]).insert(kdb.DText(name, x, y))

    layout.write(arguments.gds)


if __name__ == "__main__":
    main()
