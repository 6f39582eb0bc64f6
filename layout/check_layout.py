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

    # Flatten so that one circuit holds every device and net
    layout.flatten(cell.cell_index(), -1, True)
    return layout, cell


def region(layout, cell, name):
    number, datatype = LAYERS[name]
    return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))


def extract(layout, cell):
    """Devices with their gate centre, size and whether G, S and D share a net, and the nets."""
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
            devices.append({
                "kind": device.device_class().name,
                "x": centre.x, "y": centre.y,
                "w": device.parameter("W"), "l": device.parameter("L"),
                "dummy": terminals[0] is not None and terminals[0] == terminals[1] == terminals[2],
            })
        nets.extend(net.name or "" for net in circuit.each_net())
    return devices, nets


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
    """The box of a ring polygon with one hole that holds every point, or None."""
    for polygon in ring_region.merged().each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if all(hole.inside(point) for point in points):
                return polygon.bbox()
    return None


def check_pair(path, cell_name):
    """Problems found and the lines to print, for a pair with dummies and two rings."""
    layout, cell = read_layout(path, cell_name)
    unit = layout.dbu
    report = []
    problems = []

    # Find the devices and rows
    devices = [device for device in extract(layout, cell)[0] if device["kind"] == "PMOS"]
    if not devices:
        raise CheckError(f"cell {cell_name} holds no p-channel device")
    rows = group_rows(devices)
    report.append(f"{len(devices)} p-channel devices in {len(rows)} rows")

    # Check the ends of every row
    for number, row in enumerate(rows, start=1):
        left, right = row[0], row[-1]
        actives = sum(1 for device in row if not device["dummy"])
        ends = []
        for side, device in (("left", left), ("right", right)):
            if device["dummy"]:
                ends.append(f"{side} end dummy")
            else:
                ends.append(f"{side} end active")
                problems.append(f"row {number} (y = {left['y']:.3f} um) has no dummy at its {side} end "
                                f"(device at x = {device['x']:.3f} um)")
        report.append(f"row {number} at y = {left['y']:.3f} um: {len(row)} devices, "
                      f"{actives} active, {', '.join(ends)}")

    # Check the n-well ring around every device
    points = [db.Point(round(device["x"] / unit), round(device["y"] / unit)) for device in devices]
    ntap = region(layout, cell, "tap") & region(layout, cell, "nsdm")
    ptap = region(layout, cell, "tap") & region(layout, cell, "psdm")
    nring = closed_ring_around(ntap, points)
    if nring is None:
        problems.append("the n-well guard ring is not closed around the pair")
    else:
        report.append(f"n-well guard ring closed around every device, box {nring.to_dtype(unit)}")

    # Check the substrate ring around the n-well ring
    if nring is not None:
        corners = [nring.p1, nring.p2, db.Point(nring.left, nring.top), db.Point(nring.right, nring.bottom)]
        pring = closed_ring_around(ptap, corners)
    else:
        pring = closed_ring_around(ptap, points)
    if pring is None:
        problems.append("the substrate ring is not closed around the n-well ring")
    else:
        report.append(f"substrate ring closed around the n-well ring, box {pring.to_dtype(unit)}")
    return problems, report


def check_segment(path, cell_name, net_name):
    """Problems found and the lines to print, for a tap piece of one labelled net and no device."""
    layout, cell = read_layout(path, cell_name)
    devices, nets = extract(layout, cell)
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
