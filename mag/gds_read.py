import klayout.db as kdb


class LayoutError(Exception):
    pass


def read_flat(path):
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    top = tops[0]
    top.flatten(-1, True)
    return layout, top


def layer_region(layout, top, gds_layer):
    index = layout.find_layer(*gds_layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


def inner_point(polygon):
    # the mean of a convex piece's corners lies inside the polygon
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return kdb.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def read_labels(layout, top, layers, purposes, region_of, net_at):
    """The net of every label on the given metal layers, each label on its own metal."""
    labels = {}
    for number in layers:
        region = region_of(number)
        for purpose in purposes:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if not shape.is_text():
                    continue
                text = shape.text
                net = net_at(region, kdb.Point(text.x, text.y))
                if net is None:
                    raise LayoutError(f"label {text.string} on {number}/{purpose} is off its metal")
                if labels.setdefault(text.string, net) != net:
                    raise LayoutError(f"label {text.string} names two different nets")
    return labels
