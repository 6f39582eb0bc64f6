#!/usr/bin/env python3
"""Layout check cases, derived from the built input pair."""

import os
import sys

import klayout.db as db

TAP = (65, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
SLOT = 5  # one 5 nm grid step, in database units of 1 nm


def load(path):
    layout = db.Layout()
    layout.read(path)
    return layout


def save(layout, folder, name):
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    print(f"cases: wrote {name}.gds", flush=True)


def flat_copy(path, cell_name):
    layout = load(path)
    cell = layout.cell(cell_name)
    layout.flatten(cell.cell_index(), -1, True)
    return layout, cell


def ring_box(layout, cell, implant):
    """Outer box of the tap ring under one implant."""
    tap = db.Region(cell.begin_shapes_rec(layout.layer(*TAP)))
    implanted = db.Region(cell.begin_shapes_rec(layout.layer(*implant)))
    rings = sorted((tap & implanted).merged().each(), key=lambda polygon: -polygon.bbox().area())
    return rings[0].bbox()


def cut_tap(layout, cell, cut):
    """Cut a box out of the tap layer of a flat cell."""
    index = layout.layer(*TAP)
    tap = db.Region(cell.shapes(index)) - db.Region(cut)
    cell.shapes(index).clear()
    cell.shapes(index).insert(tap)


def slot_case(source, folder, name, implant, side, refill=False):
    """A ring with a slot of one grid step through one side, or the same slot filled again."""
    layout, cell = flat_copy(source, "input_pair")
    box = ring_box(layout, cell, implant)
    middle_x = (box.left + box.right) // 2
    middle_y = (box.bottom + box.top) // 2
    if side == "top":
        cut = db.Box(middle_x, box.top - 1000, middle_x + SLOT, box.top)
    else:
        cut = db.Box(box.left, middle_y, box.left + 1000, middle_y + SLOT)
    cut_tap(layout, cell, cut)
    if refill:
        # A patch that only touches both cut faces closes the ring again
        cell.shapes(layout.layer(*TAP)).insert(cut)
    save(layout, folder, name)


def dummies(layout, cell):
    """Dummy instances of the top cell, by row from the top, each sorted left to right."""
    found = [instance for instance in cell.each_inst() if instance.cell.name == "dummy_unit"]
    heights = sorted({instance.trans.disp.y for instance in found}, reverse=True)
    return [sorted((i for i in found if i.trans.disp.y == y), key=lambda i: i.trans.disp.x) for y in heights]


def dummy_case(source, folder, name, row, end, replace=False):
    """Leave out, or swap for an untied finger, the dummy at one end of a row."""
    layout = load(source)
    cell = layout.cell("input_pair")
    instance = dummies(layout, cell)[row][0 if end == "left" else -1]
    if replace:
        finger = layout.cell("pair_unit")
        cell.insert(db.CellInstArray(finger.cell_index(), instance.trans))
    instance.delete()
    save(layout, folder, name)


def tie_shape(layout, cell, instance, end):
    """The top cell's metal1 tie that runs from a dummy out towards the ring."""
    box = instance.bbox()
    found = []
    for shape in cell.shapes(layout.layer(*MET1)).each():
        tie = shape.bbox()
        outward = tie.left < box.left if end == "left" else tie.right > box.right
        if tie.overlaps(box) and outward:
            found.append(shape)
    if len(found) != 1:
        raise SystemExit(f"cases: found {len(found)} ties at the {end} dummy, expected 1")
    return found[0]


def floating_case(source, folder, name, row, end):
    """Remove the metal1 tie of one end dummy to the n-well ring, so that it floats."""
    layout = load(source)
    cell = layout.cell("input_pair")
    instance = dummies(layout, cell)[row][0 if end == "left" else -1]
    cell.shapes(layout.layer(*MET1)).erase(tie_shape(layout, cell, instance, end))
    save(layout, folder, name)


def vss_case(source, folder, name, row, end):
    """Swap one end dummy's tie to the n-well ring for a metal2 jumper to the substrate ring."""
    layout = load(source)
    cell = layout.cell("input_pair")
    instance = dummies(layout, cell)[row][0 if end == "left" else -1]
    tie = tie_shape(layout, cell, instance, end)
    band = tie.bbox()
    cell.shapes(layout.layer(*MET1)).erase(tie)

    # The jumper crosses the n-well ring on metal2 and lands on the metal1
    # of the substrate ring, whose outer edge is the pair's outline.
    outline = cell.bbox()
    ptap = db.Region(cell.begin_shapes_rec(layout.layer(*TAP))) & \
        db.Region(cell.begin_shapes_rec(layout.layer(94, 20)))
    ring = sorted(ptap.merged().each(), key=lambda polygon: -polygon.bbox().area())[0].bbox()
    box = instance.bbox()
    if end == "left":
        landing = db.Box(ring.left + 80, band.bottom + 20, ring.left + 340, band.top - 20)
        over_dummy = db.Box(box.left + 250, band.bottom + 20, box.left + 510, band.top - 20)
    else:
        landing = db.Box(ring.right - 340, band.bottom + 20, ring.right - 80, band.top - 20)
        over_dummy = db.Box(box.right - 510, band.bottom + 20, box.right - 250, band.top - 20)
    cell.shapes(layout.layer(*VIA1)).insert(landing)
    cell.shapes(layout.layer(*VIA1)).insert(over_dummy)
    cell.shapes(layout.layer(*MET2)).insert(db.Box(min(landing.left, over_dummy.left), band.bottom,
                                                   max(landing.right, over_dummy.right), band.top))
    if not outline.contains(landing.p1):
        raise SystemExit("cases: the jumper's landing lies outside the pair")
    save(layout, folder, name)


def reversed_case(source, folder, name):
    """The same layout with the top cell's instances stored in the opposite order."""
    layout = load(source)
    cell = layout.cell("input_pair")
    arrays = [instance.cell_inst for instance in cell.each_inst()]
    cell.clear_insts()
    for array in reversed(arrays):
        cell.insert(array)
    save(layout, folder, name)


def mirrored_case(source, folder, name):
    """The layout mirrored left to right, so a left end becomes a right end."""
    layout, cell = flat_copy(source, "input_pair")
    cell.transform(db.Trans(db.Trans.M90))
    save(layout, folder, name)


def split_segment(source, folder, name, cell_name):
    """A tap piece cut in two across every layer, so it holds two nets."""
    layout, cell = flat_copy(source, cell_name)
    box = cell.bbox()
    middle = (box.left + box.right) // 2
    cut = db.Region(db.Box(middle - 100, box.bottom - 1000, middle + 100, box.top + 1000))
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        if shapes.is_empty():
            continue
        remaining = db.Region(shapes) - cut
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(remaining)
        for text in texts:
            shapes.insert(text)
    save(layout, folder, name)


def main():
    gds_folder, folder = sys.argv[1], sys.argv[2]
    os.makedirs(folder, exist_ok=True)
    pair = os.path.join(gds_folder, "input_pair.gds")

    # Rings
    slot_case(pair, folder, "nring_gap_top", (93, 44), "top")
    slot_case(pair, folder, "nring_gap_left", (93, 44), "left")
    slot_case(pair, folder, "pring_gap_top", (94, 20), "top")
    slot_case(pair, folder, "nring_gap_refilled", (93, 44), "top", refill=True)

    # Dummies, in both orders and both ends
    dummy_case(pair, folder, "dummy_missing_row1_left", 0, "left")
    dummy_case(pair, folder, "dummy_missing_row2_right", 1, "right")
    dummy_case(pair, folder, "dummy_untied_row2_left", 1, "left", replace=True)
    for row in (0, 1):
        for end in ("left", "right"):
            floating_case(pair, folder, f"dummy_floating_row{row + 1}_{end}", row, end)
    vss_case(pair, folder, "dummy_on_vss_row1_left", 0, "left")
    reversed_case(pair, folder, "pair_reversed")
    reversed_case(os.path.join(folder, "dummy_missing_row1_left.gds"), folder, "dummy_missing_row1_left_reversed")
    mirrored_case(os.path.join(folder, "dummy_missing_row1_left.gds"), folder, "dummy_missing_row1_left_mirrored")

    # Unreadable inputs
    open(os.path.join(folder, "empty.gds"), "wb").close()
    with open(os.path.join(folder, "garbled.gds"), "w") as output:
        output.write("input_pair\nthis is not a GDS stream\n")
    with open(pair, "rb") as whole, open(os.path.join(folder, "truncated.gds"), "wb") as output:
        output.write(whole.read()[:600])
    print("cases: wrote empty.gds, garbled.gds and truncated.gds", flush=True)

    # Tap pieces
    split_segment(os.path.join(gds_folder, "guard_segment_n.gds"), folder, "segment_split", "guard_segment_n")


if __name__ == "__main__":
    main()
