#!/usr/bin/env python3
"""Layout checks that extraction cannot make."""

import argparse
import sys

import klayout.db as db

# sky130 GDS layers (layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
}

# Label layers and the layer each names
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

TERMINALS = ("S", "G", "D")


class CheckError(Exception):
    """The check could not run on its input."""


def read_layout(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read {path}: {str(error).splitlines()[0]}")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path} has no cell {cell_name}")
    if cell.bbox().empty():
        raise CheckError(f"cell {cell_name} in {path} has no shapes")

    # Keep the top cell's own labels, because a leaf cell's port labels
    # (a dummy's tie) name its nets too once the cell is flattened
    labels = set()
    for number, datatype in TEXTS.values():
        for shape in cell.shapes(layout.layer(number, datatype)).each():
            if shape.is_text():
                labels.add(shape.text_string)

    # Flatten so that one circuit holds every device and net
    layout.flatten(cell.cell_index(), -1, True)
    return layout, cell, labels


def region(layout, cell, name):
    number, datatype = LAYERS[name]
    return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))


def net_name(net, labels):
    """Name of a net from the top cell's labels alone, "" when it has none."""
    return ",".join(name for name in (net.name or "").split(",") if name in labels)


def extract(layout, cell, labels):
    """Devices with their gate centre, size, joined net if G, S and D share one, the nets, and a probe."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layer = {name: l2n.make_layer(layout.layer(*pair), name) for name, pair in LAYERS.items()}
    text = {name: l2n.make_text_layer(layout.layer(*pair), name + "_text") for name, pair in TEXTS.items()}

    # derived layers
    pdiff = layer["diff"] & layer["psdm"] & layer["nwell"]
    ndiff = (layer["diff"] & layer["nsdm"]) - layer["nwell"]
    pgate = pdiff & layer["poly"]
    ngate = ndiff & layer["poly"]
    psd = pdiff - pgate
    nsd = ndiff - ngate
    ntap = layer["tap"] & layer["nsdm"]
    ptap = layer["tap"] & layer["psdm"]
    for name, derived in (("pgate", pgate), ("ngate", ngate), ("psd", psd), ("nsd", nsd),
                          ("ntap", ntap), ("ptap", ptap)):
        l2n.register(derived, name)

    # devices
    for kind, gate, diffusion in (("PMOS", pgate, psd), ("NMOS", ngate, nsd)):
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor(kind), {
            "SD": diffusion, "G": gate, "tS": diffusion, "tD": diffusion,
            "tG": layer["poly"], "W": layer["nwell"],
        })

    # connectivity up to metal3, with labels
    for name in ("nwell", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"):
        l2n.connect(layer[name])
    for lower, upper in (("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
                         ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3")):
        l2n.connect(layer[lower], layer[upper])
    for derived in (psd, nsd, ntap, ptap):
        l2n.connect(derived)
        l2n.connect(derived, layer["licon"])
    l2n.connect(ntap, layer["nwell"])
    for name in TEXTS:
        l2n.connect(layer[name], text[name])
    l2n.extract_netlist()

    devices = []
    nets = []
    for circuit in l2n.netlist().each_circuit():
        for device in circuit.each_device():
            terminals = []
            for index in range(len(TERMINALS)):
                net = device.net_for_terminal(index)
                terminals.append(None if net is None else net.cluster_id)
            centre = device.trans.disp
            dummy = terminals[0] is not None and terminals[0] == terminals[1] == terminals[2]
            joined = device.net_for_terminal(0) if dummy else None
            devices.append({
                "kind": device.device_class().name,
                "x": centre.x, "y": centre.y,
                "w": device.parameter("W"), "l": device.parameter("L"),
                "dummy": dummy,
                "net": None if joined is None else joined.cluster_id,
                "net_name": None if joined is None else net_name(joined, labels),
            })
        nets.extend(net_name(net, labels) for net in circuit.each_net())

    def probe(point):
        """Cluster id and name of the n+ tap net under a point in database units, or None."""
        net = l2n.probe_net(ntap, point)
        return None if net is None else (net.cluster_id, net_name(net, labels))

    return devices, nets, probe


def group_rows(devices):
    """Rows of devices whose gate centres share a height, top row first."""
    rows = []
    for device in sorted(devices, key=lambda item: -item["y"]):
        if rows and abs(device["y"] - rows[-1][0]["y"]) < device["w"] / 2.0:
            rows[-1].append(device)
        else:
            rows.append([device])
    return [sorted(row, key=lambda item: item["x"]) for row in rows]


def closed_ring_around(ring_region, points):
    """A ring polygon with one hole that holds every point, or None."""
    for polygon in ring_region.merged().each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if all(hole.inside(point) for point in points):
                return polygon
    return None


def point_inside(polygon):
    """A point inside a polygon: the middle of the box of its first trapezoid."""
    pieces = polygon.decompose_trapezoids()
    if not pieces:
        raise CheckError("a tap polygon cannot be decomposed")
    return pieces[0].bbox().center()


def check_pair(path, cell_name):
    """Problems found and the lines to print, for a pair with dummies and two rings."""
    layout, cell, labels = read_layout(path, cell_name)
    unit = layout.dbu
    report = []
    problems = []

    # Find the devices and rows
    found, _, probe = extract(layout, cell, labels)
    devices = [device for device in found if device["kind"] == "PMOS"]
    if not devices:
        raise CheckError(f"cell {cell_name} holds no p-channel device")
    rows = group_rows(devices)
    report.append(f"{len(devices)} p-channel devices in {len(rows)} rows")

    # Check the n-well ring around every device
    points = [db.Point(round(device["x"] / unit), round(device["y"] / unit)) for device in devices]
    ntap = region(layout, cell, "tap") & region(layout, cell, "nsdm")
    ptap = region(layout, cell, "tap") & region(layout, cell, "psdm")
    nring = closed_ring_around(ntap, points)
    if nring is None:
        problems.append("the n-well guard ring is not closed around the pair")
    else:
        report.append(f"n-well guard ring closed around every device, box {nring.bbox().to_dtype(unit)}")

    # Take the net of the ring, or of the largest n+ tap where the ring is open
    ring_net = None
    pieces = sorted(ntap.merged().each(), key=lambda polygon: -polygon.area())
    if nring is not None or pieces:
        ring_net = probe(point_inside(nring if nring is not None else pieces[0]))
    if ring_net is None:
        problems.append("no n+ tap net was found to tie the dummies to")
        ring_id, ring_name = None, "none"
    else:
        ring_id, ring_name = ring_net
        report.append(f"n-well ring net '{ring_name}'")

    # Check the ends of every row and the tie of each end dummy
    for number, row in enumerate(rows, start=1):
        left, right = row[0], row[-1]
        actives = sum(1 for device in row if not device["dummy"])
        ends = []
        for side, device in (("left", left), ("right", right)):
            place = f"row {number} (y = {left['y']:.3f} um)"
            if not device["dummy"]:
                ends.append(f"{side} end active")
                problems.append(f"{place} has no dummy at its {side} end (device at x = {device['x']:.3f} um)")
            elif ring_id is None or device["net"] != ring_id:
                tied = f"net '{device['net_name']}'" if device["net_name"] else "an unlabelled net of its own"
                ends.append(f"{side} end dummy on {tied}")
                problems.append(f"{place}: the dummy at its {side} end is on {tied}, "
                                f"not tied to the n-well ring '{ring_name}' (device at x = {device['x']:.3f} um)")
            else:
                ends.append(f"{side} end dummy on '{ring_name}'")
        report.append(f"row {number} at y = {left['y']:.3f} um: {len(row)} devices, "
                      f"{actives} active, {', '.join(ends)}")

    # Check the substrate ring around the n-well ring
    if nring is not None:
        box = nring.bbox()
        corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
        pring = closed_ring_around(ptap, corners)
    else:
        pring = closed_ring_around(ptap, points)
    if pring is None:
        problems.append("the substrate ring is not closed around the n-well ring")
    else:
        report.append(f"substrate ring closed around the n-well ring, box {pring.bbox().to_dtype(unit)}")
    return problems, report


def check_segment(path, cell_name, net_name):
    """Problems found and the lines to print, for a tap piece of one labelled net and no device."""
    layout, cell, labels = read_layout(path, cell_name)
    devices, nets, _ = extract(layout, cell, labels)
    report = [f"{len(devices)} devices and {len(nets)} nets ({', '.join(name or '?' for name in nets)})"]
    problems = []
    if devices:
        problems.append(f"{cell_name} holds {len(devices)} devices, a tap piece holds none")
    if len(nets) != 1:
        problems.append(f"{cell_name} has {len(nets)} nets, a tap piece has one")
    elif nets[0] != net_name:
        problems.append(f"the net of {cell_name} is labelled '{nets[0]}', not '{net_name}'")
    return problems, report


def main():
    parser = argparse.ArgumentParser(description="layout checks that extraction cannot make")
    commands = parser.add_subparsers(dest="command", required=True)
    pair = commands.add_parser("pair", help="guard rings and row-end dummies of the input pair")
    pair.add_argument("gds")
    pair.add_argument("--cell", default="input_pair")
    segment = commands.add_parser("segment", help="one labelled net and no device in a tap piece")
    segment.add_argument("gds")
    segment.add_argument("cell")
    segment.add_argument("net")
    arguments = parser.parse_args()
    print(f"check: {arguments.command} {arguments.cell} in {arguments.gds}", flush=True)
    try:
        if arguments.command == "pair":
            problems, report = check_pair(arguments.gds, arguments.cell)
        else:
            problems, report = check_segment(arguments.gds, arguments.cell, arguments.net)
    except CheckError as error:
        print(f"check: ERROR {error}")
        return 2
    for line in report:
        print(f"check: {line}")
    for line in problems:
        print(f"check: FAIL {line}")
    print("check: " + ("FAIL" if problems else "PASS"))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
