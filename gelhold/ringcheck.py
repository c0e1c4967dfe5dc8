import sys

import klayout.db as db

# NWell.drawing and nBuLay.drawing in the kit's KLayout layer table
NWELL = (31, 0)
NBULAY = (32, 0)


class RingCheckError(Exception):
    pass


def read_top(path):
    """Read a GDS and return (layout, top cell); it must have exactly one top cell."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RingCheckError(f"cannot read {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingCheckError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    """The merged shapes of one layer, flattened through the hierarchy under top."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def isolated_wells(nwell, nbulay):
    """Yield (isolated, open_edges) for each nBuLay piece with p-type surface over it.

    The isolated p-well is the nBuLay area that no NWell covers; open_edges is the part of its
    outline on the nBuLay edge, where it would be open to the substrate (empty when the ring
    is closed)."""
    for buried in nbulay.each():
        buried_region = db.Region(buried)
        isolated = buried_region - nwell
        if isolated.is_empty():
            continue
        yield isolated, (isolated.edges() & buried_region.edges()).merged()


def ring_gaps(path):
    """Return (wells, gaps): the isolated wells found and the places where a ring is open."""
    layout, top = read_top(path)
    nwell = region(layout, top, NWELL)
    nbulay = region(layout, top, NBULAY)
    if nbulay.is_empty():
        raise RingCheckError(f"{path} has no nBuLay in {top.name}: nothing to check")

    scale = layout.dbu
    wells = 0
    gaps = []
    for _, open_edges in isolated_wells(nwell, nbulay):
        wells += 1
        # p-type surface over nBuLay that reaches the nBuLay edge is open to the substrate
        for edge in open_edges.each():
            box = edge.bbox()
            gaps.append((top.name, box.center().x * scale, box.center().y * scale))
    if wells == 0:
        raise RingCheckError(f"{path} has nBuLay but no isolated p-well in {top.name}: nothing to check")
    return wells, gaps


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python -m gelhold.ringcheck LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        wells, gaps = ring_gaps(args[0])
    except RingCheckError as error:
        print(f"ring check failed: {error}")
        return 1
    for cell, x, y in gaps:
        print(f"ring check failed: NWell ring open at ({x:.3f}, {y:.3f}) um in {cell}")
    if gaps:
        return 1
    print(f"ring check passed: {wells} isolated wells, each closed by NWell")
    return 0


if __name__ == "__main__":
    sys.exit(main())
