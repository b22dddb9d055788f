#!/usr/bin/env python3
"""Layout rules of the iwacx specification on a GDS: a vss shield under every
floating node, dummy units on every edge of each MIM array and guard rings
around the transistors.

usage: layout.py GDS [--cell NAME] [--floating top,rep] [--nets N] [--array-gap UM]

Exits 0 when the layout meets every rule, 1 on a violation and 2 when the
check can't run.
"""

import argparse
import sys
import time

try:
    import klayout.db as db
except ImportError:
    db = None

# drawing layers that the check reads
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20),
}

# layers that the rules do not concern: npc, the lvt and hvt implants, the
# cell boundary, via4 and met5 above the top plates, nwell labels
IGNORED = {(95, 20), (125, 44), (78, 44), (235, 4), (71, 44), (72, 20), (64, 16), (64, 5)}

# label layers and the conductor that each one names
LABELS = {
    (67, 5): "li1", (67, 16): "li1", (68, 5): "met1", (68, 16): "met1",
    (69, 5): "met2", (69, 16): "met2", (70, 5): "met3", (70, 16): "met3",
    (71, 5): "met4", (71, 16): "met4",
}

METALS = ["li1", "met1", "met2", "met3", "met4"]

# an always-on transistor: the supply of its gate and of its other diffusion
ALWAYS_ON = {"NMOS": ("vdd", "vss"), "PMOS": ("vss", "vdd")}


class CheckError(Exception):
    pass


def um(value, dbu):
    return value * dbu


def box_text(box, dbu):
    return "(%.3f, %.3f) (%.3f, %.3f)" % (
        um(box.left, dbu), um(box.bottom, dbu), um(box.right, dbu), um(box.top, dbu))


def read_layout(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError("cannot read %s: %s" % (path, str(error).splitlines()[0]))
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError("%s holds no cell %s" % (path, cell_name))
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError("%s has %d top cells; name one with --cell" % (path, len(tops)))
        cell = tops[0]
    if cell.bbox().empty():
        raise CheckError("cell %s of %s is empty" % (cell.name, path))

    known = set(LAYERS.values()) | IGNORED | set(LABELS)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in known:
            continue
        shapes = db.RecursiveShapeIterator(layout, cell, index)
        if not shapes.at_end():
            raise CheckError("unknown layer %d/%d in %s" % (info.layer, info.datatype, path))
    return layout, cell


class Extraction:
    """flat connectivity of the cell, with the mos gates as devices"""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(cell.name, layout.dbu)
        l2n = self.l2n
        raw = {}
        self.shape_count = 0
        for name, (layer, datatype) in LAYERS.items():
            index = layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
            self.shape_count += region.count()
            raw[name] = region
            l2n.register(region, name)

        nwell = raw["nwell"]
        diff = raw["diff"]
        poly = raw["poly"]
        gate = diff & poly
        self.ngate = gate - nwell
        self.pgate = gate & nwell
        nsd = (diff - poly) - nwell
        psd = (diff - poly) & nwell
        self.ptap = (raw["tap"] & raw["psdm"]) - nwell
        self.ntap = raw["tap"] & raw["nsdm"] & nwell
        via3_cap = raw["via3"] & raw["capm"]
        via3_metal = raw["via3"] - raw["capm"]
        self.layers = dict(raw)
        for name, region in [("ngate", self.ngate), ("pgate", self.pgate), ("nsd", nsd),
                             ("psd", psd), ("ptap", self.ptap), ("ntap", self.ntap),
                             ("via3_cap", via3_cap), ("via3_metal", via3_metal)]:
            l2n.register(region, name)
            self.layers[name] = region

        for name, gates, sd in [("NMOS", self.ngate, nsd), ("PMOS", self.pgate, psd)]:
            extractor = db.DeviceExtractorMOS3Transistor(name)
            l2n.extract_devices(extractor, {"SD": sd, "G": gates, "P": poly})

        for layer in ["poly", "nsd", "psd", "ptap", "ntap", "licon", "li1", "mcon", "met1",
                      "via1", "met2", "via2", "met3", "via3_metal", "met4", "capm", "via3_cap"]:
            l2n.connect(self.layers[layer])
        pairs = [("licon", "poly"), ("licon", "nsd"), ("licon", "psd"), ("licon", "ptap"),
                 ("licon", "ntap"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"),
                 ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"),
                 ("met3", "via3_metal"), ("via3_metal", "met4"), ("capm", "via3_cap"),
                 ("via3_cap", "met4")]
        for a, b in pairs:
            l2n.connect(self.layers[a], self.layers[b])
        l2n.extract_netlist()
        self.netlist = l2n.netlist()
        self.circuit = self.netlist.circuit_by_name(cell.name)
        if self.circuit is None:
            raise CheckError("extraction of %s gave no circuit" % cell.name)

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True)

    def probe(self, layer, x, y):
        return self.l2n.probe_net(self.layers[layer], db.DPoint(x, y))


def read_labels(extraction):
    layout = extraction.layout
    cell = extraction.cell
    labels = {}
    for (layer, datatype), metal in LABELS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            x = um(text.x, layout.dbu)
            y = um(text.y, layout.dbu)
            net = extraction.probe(metal, x, y)
            if net is None:
                raise CheckError("label %s at (%.3f, %.3f) lies on no %s" % (text.string, x, y, metal))
            labels.setdefault(text.string, set()).add(net.cluster_id)
    return labels


def main(argv):
    parser = argparse.ArgumentParser(description="iwacx layout rules on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--floating", default="top,rep",
                        help="port labels of floating nets; every unlabelled plate net that no transistor drives is floating too")
    parser.add_argument("--nets", type=int, help="the number of floating nets the cell must hold")
    parser.add_argument("--array-gap", type=float, default=5.0,
                        help="capm units at most this far apart, in um, belong to one array")
    args = parser.parse_args(argv)
    if db is None:
        raise CheckError("the klayout module is missing; run with $PYTHON_EXE")
    start = time.time()

    layout, cell = read_layout(args.gds, args.cell)
    extraction = Extraction(layout, cell)
    dbu = extraction.dbu
    circuit = extraction.circuit
    labels = read_labels(extraction)
    nets = {net.cluster_id: net for net in circuit.each_net()}
    violations = []

    def report(layer, box, message):
        violations.append("%s %s %s: %s" % (cell.name, layer, box_text(box, dbu), message))

    # ports
    floating_labels = [name for name in args.floating.split(",") if name]
    for name in ["vss"] + floating_labels:
        if name not in labels:
            raise CheckError("%s has no label %s" % (cell.name, name))
    vss_ids = set(labels["vss"])
    labelled = {cluster for ids in labels.values() for cluster in ids}
    kinds = {name: [] for name in ALWAYS_ON}
    for device in circuit.each_device():
        kinds[device.device_class().name].append(device)

    def terminal(device, name):
        return device.net_for_terminal(name).cluster_id

    # an nfet on vss whose gate carries no label may be held on by vdd
    unknown_gates = [device for device in kinds["NMOS"] if terminal(device, "G") not in labelled and
                     vss_ids & {terminal(device, "S"), terminal(device, "D")}]
    if (kinds["PMOS"] or unknown_gates) and "vdd" not in labels:
        raise CheckError("%s has no label vdd" % cell.name)
    names = {}
    for name, ids in sorted(labels.items()):
        if len(ids) > 1:
            report("label", cell.bbox(), "label %s on %d nets" % (name, len(ids)))
        for cluster in ids:
            names.setdefault(cluster, []).append(name)
    for cluster, held in sorted(names.items()):
        if len(held) > 1:
            report("label", cell.bbox(), "labels %s on one net" % " and ".join(held))
    vss = [nets[cluster] for cluster in labels["vss"]]
    vdd = [nets[cluster] for cluster in labels.get("vdd", [])]

    def name_of(net):
        held = names.get(net.cluster_id)
        return held[0] if held else net.expanded_name()

    # driven nets: a pfet's diffusions, and the far diffusion of an always-on
    # transistor whose other diffusion is on the supply of its kind
    driven = {terminal(device, name) for device in kinds["PMOS"] for name in ("S", "D")}
    for kind, (gate_supply, tie_supply) in ALWAYS_ON.items():
        gate_ids = set(labels.get(gate_supply, ()))
        tie_ids = set(labels.get(tie_supply, ()))
        for device in kinds[kind]:
            if terminal(device, "G") not in gate_ids:
                continue
            source, drain = terminal(device, "S"), terminal(device, "D")
            if source in tie_ids:
                driven.add(drain)
            if drain in tie_ids:
                driven.add(source)

    # floating nets: the floating ports and every unlabelled plate not driven
    capm_all = extraction.layers["capm"]
    floating = []
    for net in circuit.each_net():
        cluster = net.cluster_id
        held = names.get(cluster, [])
        plate = not extraction.shapes(net, "capm").is_empty() or \
            not (extraction.shapes(net, "met3") & capm_all).is_empty()
        if any(name in floating_labels for name in held):
            if not plate:
                report("capm", cell.bbox(), "floating net %s holds no mim plate" % name_of(net))
            floating.append(net)
        elif plate and not held and cluster not in driven:
            floating.append(net)
    if args.nets is not None and len(floating) != args.nets:
        report("capm", cell.bbox(), "%d floating nets found, %d expected" % (len(floating), args.nets))

    # rings: the openings of closed tap rings on the right net
    def openings(tap, supply):
        ring = db.Region()
        for net in supply:
            ring += extraction.shapes(net, tap)
        return ring.merged().holes()

    p_holes = openings("ptap", vss)
    n_holes = openings("ntap", vdd)

    # shields: vss metal on a lower level under every floating shape
    ground = {layer: db.Region() for layer in METALS}
    for net in vss:
        for layer in METALS:
            ground[layer] += extraction.shapes(net, layer)

    # the li1 and met1 of a floating net inside the ring of its own reset
    # device are that device's terminal, not a route
    devices = []
    for device in circuit.each_device():
        centre = device.trans.disp
        point = db.Point(int(round(centre.x / dbu)), int(round(centre.y / dbu)))
        terminals = {device.net_for_terminal(name).cluster_id for name in ("S", "D")}
        devices.append((point, terminals))
    for net in floating:
        own = db.Region()
        for hole in p_holes.each():
            inside = [terminals for point, terminals in devices if hole.inside(point)]
            if inside and all(net.cluster_id in terminals for terminals in inside):
                own.insert(hole)
        below = db.Region()
        for layer in METALS:
            bare = extraction.shapes(net, layer) - below
            if layer in ("li1", "met1"):
                bare -= own
            bare = bare.merged()
            for polygon in bare.each():
                report(layer, polygon.bbox(), "floating net %s without vss metal beneath" % name_of(net))
            below += ground[layer]

    # dummy units on every edge of each array
    units = [polygon for polygon in capm_all.merged().each()]
    gap = int(round(args.array_gap / dbu))
    arrays = []
    grown = capm_all.merged().sized(gap // 2).merged()
    for outline in grown.each():
        members = [unit for unit in units if outline.inside(unit.bbox().center())]
        arrays.append((outline.bbox(), members))
    for outline, members in arrays:
        xs = sorted({unit.bbox().center().x for unit in members})
        ys = sorted({unit.bbox().center().y for unit in members})
        at = {(unit.bbox().center().x, unit.bbox().center().y): unit for unit in members}
        edges = {
            "bottom": [(x, ys[0]) for x in xs], "top": [(x, ys[-1]) for x in xs],
            "left": [(xs[0], y) for y in ys], "right": [(xs[-1], y) for y in ys],
        }
        for edge, spots in edges.items():
            for spot in spots:
                unit = at.get(spot)
                point = db.Box(spot[0], spot[1], spot[0], spot[1])
                if unit is None:
                    report("capm", point, "no dummy unit on the %s edge of the array at %s" %
                           (edge, box_text(outline, dbu)))
                    continue
                x, y = um(spot[0], dbu), um(spot[1], dbu)
                top = extraction.probe("capm", x, y)
                bottom = extraction.probe("met3", x, y)
                plates = [net.cluster_id if net else None for net in (top, bottom)]
                if not all(plate in vss_ids for plate in plates):
                    held = ["none" if net is None else name_of(net) for net in (top, bottom)]
                    report("capm", unit.bbox(), "unit on the %s edge is not a dummy: plates on %s and %s" %
                           (edge, held[0], held[1]))

    # guard rings around every transistor
    for kind, gates in [("nfet", extraction.ngate), ("pfet", extraction.pgate)]:
        for polygon in gates.merged().not_inside(p_holes).each():
            report("tap", polygon.bbox(), "%s outside a closed P+ ring on vss" % kind)
    for polygon in extraction.pgate.merged().not_inside(n_holes).each():
        report("tap", polygon.bbox(), "pfet outside a closed N-well ring on vdd")

    for line in violations:
        print(line)
    transistors = extraction.ngate.merged().count() + extraction.pgate.merged().count()
    print("layout check %s: %d shapes, %d nets, %d floating nets, %d arrays, %d transistors, %.1f s: %s" % (
        cell.name, extraction.shape_count, len(nets), len(floating), len(arrays), transistors,
        time.time() - start, "%d violations" % len(violations) if violations else "pass"))
    return 1 if violations else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CheckError as error:
        print("layout check: %s" % error)
        sys.exit(2)
