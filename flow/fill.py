# ------------------------------------------------------------------------------
# fill.py  Kit-rule fill of the routed sequencer's GDS
# ------------------------------------------------------------------------------
import sys

import klayout.db as db

FILLER   = 22
BOUNDARY = (189, 4)

# Layers whose shapes repel the front-end fill, with the kit's distance in um
# (AFil.c, AFil.c1, AFil.d, AFil.e, AFil.i, GFil.d, GFil.e, GFil.f)
FRONT_REPELLED = {
    (1, 0):   1.1,
    (5, 0):   1.1,
    (6, 0):   1.1,
    (7, 21):  1.1,
    (14, 0):  1.1,
    (26, 0):  1.1,
    (28, 0):  1.1,
    (31, 0):  1.1,
    (46, 21): 1.5,
}

# Activ box, and a GatPoly bar across it with the GFil.j end cap
ACTIV_SIDE = 3.4
BAR_WIDTH  = 1.4
BAR_CAP    = 0.2
FRONT_STEP   = (3.85, 4.65)
FRONT_MARGIN = (0.45, 0.85)
FRONT_PASSES = 3

# Metal layer: (drawn layers, space to them, boxes in passes, space between boxes)
METALS = {
    8:   (((8, 0), (8, 2)),     0.5, ((3.0, 2.0), (1.0, 2.0), (1.0, 1.0)), 0.6),
    10:  (((10, 0), (10, 2)),   0.45, ((3.0, 3.0), (1.0, 3.0), (3.0, 1.0), (1.0, 1.0)), 0.5),
    30:  (((30, 0), (30, 2)),   0.45, ((3.0, 3.0), (3.0, 1.0), (1.0, 3.0), (1.0, 1.0)), 0.5),
    50:  (((50, 0), (50, 2)),   0.6, ((3.0, 3.0), (1.5, 1.5)),             1.2),
    67:  (((67, 0), (67, 2)),   0.6, ((3.0, 3.0), (1.5, 1.5)),             1.2),
    126: (((126, 0), (126, 2)), 3.2, ((5.0, 5.0),),                        3.2),
    134: (((134, 0), (134, 2)), 3.2, ((5.0, 5.0),),                        3.2),
}

EDGE = 0.5

# Filler to filler spacing of the kit (AFil.b, GFil.c, MnFil.b, TMnFil.b)
FILL_SPACE = {1: 0.42, 5: 0.8, 8: 0.42, 10: 0.42, 30: 0.42, 50: 0.42, 67: 0.42, 126: 3.0, 134: 3.0}


class FillError(RuntimeError):
    """The layout cannot be filled as the kit's rules ask."""


def region(layout, cell, layer, datatype, deep=True):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    shapes = cell.begin_shapes_rec(index) if deep else cell.shapes(index)
    return db.Region(shapes).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def die_box(layout, top):
    own = region(layout, top, *BOUNDARY, deep=False)
    if own.is_empty():
        raise FillError(f"{top.name} has no die boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    return own.bbox()


def fill_cell(layout, name, shapes):
    cell = layout.create_cell(name)
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(box)
    return cell


def place(top, cell, area, box, step, margin, layout):
    """Fill area with cell on a step grid, one origin a polygon. Returns the parts left."""
    left = db.Region()
    if area.is_empty():
        return left
    (across, up), (side, end) = step, margin
    top.fill_region(area, cell.cell_index(), box, db.Vector(um(layout, across), 0),
                    db.Vector(0, um(layout, up)), None,
                    left, db.Vector(um(layout, side), um(layout, end)), None)
    return left


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------
def fill_front(layout, top, die):
    """Activ boxes with GatPoly bars, only outside every cell's boundary."""
    cells = db.Region()
    for instance in top.each_inst():
        cells += region(layout, instance.cell, *BOUNDARY).transformed(instance.cplx_trans)
    keep_out = cells.merged()
    for (layer, datatype), distance in FRONT_REPELLED.items():
        keep_out += region(layout, top, layer, datatype).sized(um(layout, distance))
    area = db.Region(die.enlarged(-um(layout, EDGE), -um(layout, EDGE))) - keep_out

    side, cap, width = um(layout, ACTIV_SIDE), um(layout, BAR_CAP), um(layout, BAR_WIDTH)
    activ = db.Box(0, 0, side, side)
    bar = db.Box((side - width) // 2, -cap, (side + width) // 2, side + cap)
    # A ring of margin takes one origin, so passes on the parts left fill
    # the sides that the first origin misses.
    cells = []
    for number in range(FRONT_PASSES):
        cell = fill_cell(layout, f"bucina_seq_front_fill_{number}",
                         [((1, FILLER), activ), ((5, FILLER), bar)])
        area = place(top, cell, area, activ + bar, FRONT_STEP, FRONT_MARGIN, layout)
        cells.append(cell)
    drop_crowded(layout, top, cells, (1, 5))
    return cells


# ------------------------------------------------------------------------------
# Metals
# ------------------------------------------------------------------------------
def fill_metal(layout, top, die, layer):
    drawn, space, boxes, gap = METALS[layer]
    keep_out = region(layout, top, layer, FILLER).sized(um(layout, gap))
    for layer_datatype in drawn:
        keep_out += region(layout, top, *layer_datatype).sized(um(layout, space))
    area = db.Region(die.enlarged(-um(layout, EDGE), -um(layout, EDGE))) - keep_out

    cells = []
    for number, (width, height) in enumerate(boxes):
        box = db.Box(0, 0, um(layout, width), um(layout, height))
        cell = fill_cell(layout, f"bucina_seq_fill_{layer}_{number}", [((layer, FILLER), box)])
        area = place(top, cell, area, box, (width + gap, height + gap), (gap, gap), layout)
        cells.append(cell)
    drop_crowded(layout, top, cells, (layer,))
    return cells


# ------------------------------------------------------------------------------
# Spacing between separately filled polygons
# ------------------------------------------------------------------------------
def drop_crowded(layout, top, cells, layers):
    """Remove fill boxes that sit closer to another filler than the kit allows.

    Each polygon of a fill area takes its own origin, so boxes of two polygons
    that lie close together can break the filler spacing.
    """
    indexes = {cell.cell_index() for cell in cells}
    instances = [instance for instance in top.each_inst() if instance.cell_index in indexes]
    crowded = set()
    for layer in layers:
        fillers = region(layout, top, layer, FILLER)
        markers = fillers.space_check(um(layout, FILL_SPACE[layer])).polygons(1)
        if markers.is_empty():
            continue
        index = layout.layer(layer, FILLER)
        for number, instance in enumerate(instances):
            box = instance.cell.bbox_per_layer(index).transformed(instance.trans)
            if not box.empty() and not markers.interacting(db.Region(box)).is_empty():
                crowded.add(number)
    for number in sorted(crowded, reverse=True):
        instances[number].delete()


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def fill(source, target):
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FillError(f"{source} has {len(tops)} top cells")
    top = tops[0]
    die = die_box(layout, top)

    # The front end is filled first, since metal fill repels nothing there.
    made = fill_front(layout, top, die)
    for layer in METALS:
        made += fill_metal(layout, top, die, layer)

    # Fill shapes go flat into the top cell.
    made_indexes = {cell.cell_index() for cell in made}
    for instance in list(top.each_inst()):
        if instance.cell_index in made_indexes:
            instance.flatten()
    for cell in made:
        layout.delete_cell(cell.cell_index())
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: fill.py ROUTED.gds FILLED.gds")
    try:
        fill(sys.argv[1], sys.argv[2])
    except FillError as error:
        sys.exit(f"fill.py: {error}")
