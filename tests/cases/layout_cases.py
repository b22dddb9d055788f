import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20),
}

LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

PITCH = 5.0
GRID = 0.005


def dbu(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Region(db.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))


class Drawing:
    def __init__(self):
        self.regions = {}
        self.labels = []

    def add(self, layer, x1, y1, x2, y2):
        self.regions.setdefault(layer, db.Region())
        self.regions[layer] += box(x1, y1, x2, y2)

    def cut(self, layers, x1, y1, x2, y2):
        for layer in layers:
            if layer in self.regions:
                self.regions[layer] -= box(x1, y1, x2, y2)

    def ring(self, layer, x1, y1, x2, y2, width):
        self.regions.setdefault(layer, db.Region())
        self.regions[layer] += box(x1, y1, x2, y2) - box(x1 + width, y1 + width, x2 - width, y2 - width)

    def label(self, text, layer, x, y):
        self.labels.append((text, LABELS[layer], x, y))

    def layout(self, name):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, region in self.regions.items():
            number, datatype = LAYERS.get(layer, layer)
            cell.shapes(layout.layer(number, datatype)).insert(region)
        for text, (number, datatype), x, y in self.labels:
            shape = db.Text(text, db.Trans(dbu(x), dbu(y)))
            cell.shapes(layout.layer(number, datatype)).insert(shape)
        return layout


def via(drawing, layer, x, y, half=0.1):
    drawing.add(layer, x - half, y - half, x + half, y + half)


# tap ring with implant, contacts and li; met1 over it when tied by mcon
def tap_ring(drawing, implant, x1, y1, x2, y2, width, metal=True):
    drawing.ring("tap", x1, y1, x2, y2, width)
    drawing.ring(implant, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1, width + 0.2)
    drawing.ring("licon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, width - 0.2)
    drawing.ring("li1", x1, y1, x2, y2, width)
    if metal:
        drawing.ring("mcon", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, width - 0.2)
        drawing.ring("met1", x1, y1, x2, y2, width)


def transistor(drawing, x, y, implant):
    drawing.add("diff", x, y, x + 2.0, y + 2.0)
    drawing.add("poly", x + 0.8, y - 0.5, x + 1.2, y + 2.5)
    drawing.add(implant, x - 0.2, y - 0.2, x + 2.2, y + 2.2)


# unit at column i, row j: met3 bottom plate with the capm top plate inside
def unit(drawing, i, j):
    x, y = i * PITCH, j * PITCH
    drawing.add("met3", x, y, x + 4.0, y + 4.0)
    drawing.add("capm", x + 0.5, y + 0.5, x + 3.5, y + 3.5)
    via(drawing, "via3", x + 2.0, y + 2.0)


# capm to met4, met4 to the unit's met3 and met3 down to the shield
def dummy(drawing, i, j):
    x, y = i * PITCH, j * PITCH
    unit(drawing, i, j)
    drawing.add("met4", x + 0.6, y + 0.1, x + 3.4, y + 3.4)
    via(drawing, "via3", x + 2.0, y + 0.25)
    via(drawing, "via2", x + 0.25, y + 0.25)
    drawing.add("met2", x + 0.05, y + 0.05, x + 0.45, y + 0.45)
    via(drawing, "via1", x + 0.25, y + 0.25)


def base():
    drawing = Drawing()

    # shield
    drawing.add("met1", -1.0, -3.0, 15.0, 15.0)
    drawing.label("vss", "met1", -0.5, 14.5)

    # array: eight dummies around the unit at the centre
    for i in range(3):
        for j in range(3):
            if (i, j) == (1, 1):
                unit(drawing, i, j)
            else:
                dummy(drawing, i, j)
    drawing.label("top", "met3", 5.25, 8.75)

    # top plate of the centre unit out to p
    drawing.add("met4", 5.6, 5.6, 8.4, 8.9)
    drawing.add("met4", 8.3, 6.8, 9.7, 7.2)
    drawing.add("met4", 9.3, -2.0, 9.7, 7.2)
    drawing.label("p", "met4", 9.5, -1.5)

    # P+ ring beside the array, tied to the shield
    tap_ring(drawing, "psdm", 18.0, 0.0, 30.0, 12.0, 0.5)
    drawing.add("met1", 14.5, 5.5, 18.2, 6.5)
    transistor(drawing, 19.5, 5.0, "nsdm")

    # N-well with its N+ ring on vdd around the pfet
    drawing.add("nwell", 23.0, 1.0, 29.0, 11.0)
    tap_ring(drawing, "nsdm", 24.0, 2.0, 28.0, 10.0, 0.5)
    drawing.label("vdd", "met1", 24.25, 6.0)
    transistor(drawing, 25.0, 5.0, "psdm")

    # reset nfet in its own P+ ring, tied up to the shield
    tap_ring(drawing, "psdm", 0.0, -9.0, 4.0, -4.0, 0.4, metal=False)
    via(drawing, "mcon", 2.0, -4.2, 0.15)
    drawing.add("met1", 1.7, -4.4, 2.3, -2.9)
    drawing.add("diff", 1.0, -7.5, 3.0, -5.5)
    drawing.add("poly", 1.8, -8.2, 2.2, -4.8)
    drawing.add("nsdm", 0.8, -7.7, 3.2, -5.3)

    # source contact
    via(drawing, "licon", 1.4, -6.5, 0.2)
    drawing.add("li1", 1.1, -7.0, 1.7, -6.0)

    # drain to the via stack and up to the centre unit's bottom plate
    via(drawing, "licon", 2.6, -6.5, 0.2)
    drawing.add("li1", 2.3, -7.0, 2.9, -6.0)
    via(drawing, "mcon", 2.6, -6.5, 0.15)
    drawing.add("met1", 2.3, -7.0, 2.9, -6.0)
    drawing.add("met1", 2.3, -6.65, 6.0, -6.35)
    drawing.add("met1", 5.5, -6.75, 6.0, -6.25)
    via(drawing, "via1", 5.75, -6.5, 0.15)
    drawing.add("met2", 5.4, -6.85, 7.3, -6.15)
    drawing.add("met2", 6.7, -6.85, 7.3, 6.0)
    via(drawing, "via2", 7.0, 5.7, 0.15)

    # li on vss under the drain route outside the ring and under the stack,
    # where the shield can't go
    drawing.add("li1", 3.8, -9.0, 7.4, -2.5)
    return drawing


def shield_short():
    drawing = base()
    drawing.cut(["met1"], 4.9, 9.0 - GRID, 9.1, 9.5)
    return drawing


def shield_gaps(left, right):
    drawing = base()
    drawing.cut(["met1"], 4.5, 4.9, 5.0 + left, 9.1)
    drawing.cut(["met1"], 9.0 - right, 4.9, 9.5, 9.1)
    return drawing


PLATE_LAYERS = ["met3", "capm", "via3", "met4", "via2", "met2", "via1"]


def dummy_missing():
    drawing = base()
    drawing.cut(PLATE_LAYERS, 5.0, 10.0, 9.0, 14.0)
    return drawing


def edge_column_missing():
    drawing = base()
    drawing.cut(PLATE_LAYERS, 10.0, 0.0, 14.0, 14.0)
    return drawing


# left unit of the middle row: bottom plate on p, top plate to vss through
# a met3 tab beside the unit
def edge_unit_on_p():
    drawing = base()
    drawing.cut(["via3"], 1.8, 5.1, 2.2, 5.4)
    drawing.cut(["via2", "met2", "via1"], 0.0, 5.0, 0.5, 5.5)
    drawing.add("met4", -0.8, 6.8, 0.7, 7.2)
    via(drawing, "via3", -0.6, 7.0)
    drawing.add("met3", -0.9, 6.8, -0.3, 7.2)
    via(drawing, "via2", -0.6, 7.0)
    drawing.add("met2", -0.8, 6.8, -0.4, 7.2)
    via(drawing, "via1", -0.6, 7.0)
    via(drawing, "via3", 2.0, 8.75)
    drawing.add("met4", 1.8, 8.6, 5.8, 8.9)
    return drawing


def p_ring_gap():
    drawing = base()
    drawing.cut(["tap"], 17.9, 5.8, 18.6, 6.2)
    return drawing


def p_ring_vcm():
    drawing = base()
    drawing.cut(["met1"], 15.1, 5.4, 17.9, 6.6)
    drawing.label("vcm", "met1", 18.25, 1.0)
    return drawing


def without_label(name):
    drawing = base()
    drawing.labels = [entry for entry in drawing.labels if entry[0] != name]
    return drawing


# vdd on a met1 tab of its own in the well
def vdd_tab(drawing):
    drawing.add("met1", 25.5, 8.4, 26.5, 9.2)
    drawing.label("vdd", "met1", 26.0, 8.8)


def n_ring_missing():
    drawing = without_label("vdd")
    drawing.cut(["tap", "nsdm", "licon", "li1", "mcon", "met1"], 23.9, 1.9, 28.1, 10.1)
    vdd_tab(drawing)
    return drawing


# N+ ring joined to the P+ ring
def n_ring_vss():
    drawing = without_label("vdd")
    drawing.add("met1", 27.6, 5.5, 29.9, 6.5)
    vdd_tab(drawing)
    return drawing


def reset_route_long():
    drawing = base()
    drawing.add("met1", 2.3, -6.65, 7.4 + GRID, -6.35)
    return drawing


def reset_patch_missing():
    drawing = base()
    drawing.cut(["li1"], 3.8, -9.0, 7.4, -2.5)
    drawing.ring("li1", 0.0, -9.0, 4.0, -4.0, 0.4)
    return drawing


# the centre unit's top plate without its label p, and a stack from p's met4
# down to met2 over the shield
def plate_unlabelled():
    drawing = base()
    drawing.labels = [entry for entry in drawing.labels if entry[0] != "p"]
    drawing.add("met3", 9.0, -1.9, 9.8, -1.1)
    via(drawing, "via3", 9.5, -1.5)
    via(drawing, "via2", 9.25, -1.4, 0.15)
    return drawing


# an nfet in its own P+ ring from p to a source net, gate on a net given by
# the route of its met2 from (12.0, -10.5)
def plate_on_nfet(source, gate):
    drawing = plate_unlabelled()

    # ring tied up to the shield, li on vss under the drain route
    tap_ring(drawing, "psdm", 10.0, -9.0, 14.0, -4.0, 0.4, metal=False)
    via(drawing, "mcon", 12.0, -4.2, 0.15)
    drawing.add("met1", 11.7, -4.4, 12.3, -2.9)
    drawing.add("li1", 8.8, -9.0, 10.2, -2.5)
    drawing.add("diff", 11.0, -7.5, 13.0, -5.5)
    drawing.add("poly", 11.8, -8.2, 12.2, -4.8)
    drawing.add("nsdm", 10.8, -7.7, 13.2, -5.3)

    # drain out of the ring and up to p
    via(drawing, "licon", 11.4, -6.5, 0.2)
    drawing.add("li1", 11.1, -7.0, 11.7, -6.0)
    via(drawing, "mcon", 11.4, -6.5, 0.15)
    drawing.add("met1", 11.1, -7.0, 11.7, -6.0)
    drawing.add("met1", 9.0, -6.65, 11.7, -6.35)
    drawing.add("met1", 9.0, -6.75, 9.5, -6.25)
    via(drawing, "via1", 9.25, -6.5, 0.15)
    drawing.add("met2", 9.0, -6.85, 9.5, -1.1)

    # source: li to the ring, or met2 out of it to the label vcm
    via(drawing, "licon", 12.6, -6.5, 0.2)
    if source == "vss":
        drawing.add("li1", 12.3, -7.0, 13.8, -6.0)
    else:
        drawing.add("li1", 12.3, -7.0, 12.9, -6.0)
        via(drawing, "mcon", 12.6, -6.5, 0.15)
        drawing.add("met1", 12.3, -7.0, 12.9, -6.0)
        via(drawing, "via1", 12.6, -6.5, 0.15)
        drawing.add("met2", 12.4, -6.7, 15.5, -6.3)
        drawing.label(source, "met2", 15.2, -6.5)

    # gate contact below the channel
    drawing.add("poly", 11.6, -8.5, 12.4, -7.9)
    via(drawing, "licon", 12.0, -8.2)
    drawing.add("li1", 11.7, -8.45, 12.3, -7.95)
    via(drawing, "mcon", 12.0, -8.2)
    drawing.add("met1", 11.7, -8.45, 12.3, -7.95)
    via(drawing, "via1", 12.0, -8.2, 0.15)
    drawing.add("met2", 11.8, -10.5, 12.2, -7.95)
    gate(drawing)
    return drawing


# gate along the bottom and up to the N+ ring of the pfet
def gate_on_vdd(drawing):
    drawing.add("met2", 11.8, -10.5, 26.2, -10.1)
    drawing.add("met2", 25.8, -10.5, 26.2, 2.45)
    via(drawing, "via1", 26.0, 2.25, 0.15)


def gate_on_signal(drawing):
    drawing.label("g", "met2", 12.0, -10.3)


def without_pfet(drawing):
    drawing.cut(["diff", "poly", "psdm"], 24.7, 4.4, 27.3, 7.6)
    return drawing


# the pfet of the base from vdd to p, gate on the P+ ring
def plate_on_pfet():
    drawing = plate_unlabelled()

    # source to the N+ ring
    via(drawing, "licon", 25.4, 6.0, 0.2)
    drawing.add("li1", 24.4, 5.5, 25.7, 6.5)

    # drain down to p
    via(drawing, "licon", 26.6, 6.0, 0.2)
    drawing.add("li1", 26.3, 5.5, 26.9, 6.5)
    via(drawing, "mcon", 26.6, 6.0, 0.15)
    drawing.add("met1", 26.3, 5.5, 26.9, 6.5)
    via(drawing, "via1", 26.6, 6.0, 0.15)
    drawing.add("met2", 26.4, -1.7, 26.8, 6.2)
    drawing.add("met2", 9.0, -1.7, 26.8, -1.1)

    # gate up to the P+ ring
    drawing.add("poly", 25.7, 7.4, 26.3, 8.1)
    via(drawing, "licon", 26.0, 7.8)
    drawing.add("li1", 25.75, 7.55, 26.25, 8.05)
    via(drawing, "mcon", 26.0, 7.8)
    drawing.add("met1", 25.7, 7.5, 26.3, 8.1)
    via(drawing, "via1", 26.0, 7.8, 0.15)
    drawing.add("met2", 25.8, 7.6, 26.2, 11.9)
    via(drawing, "via1", 26.0, 11.75, 0.15)
    return drawing


# no pfet, so only the nfet on vss with its gate on the N+ ring needs vdd
def nfet_on_no_vdd_label():
    drawing = without_pfet(plate_on_nfet("vss", gate_on_vdd))
    drawing.labels = [entry for entry in drawing.labels if entry[0] != "vdd"]
    return drawing


def unknown_layer():
    drawing = base()
    drawing.add((99, 0), 20.0, 20.0, 21.0, 21.0)
    return drawing


def label_off_metal():
    drawing = base()
    drawing.label("vcm", "met1", 40.0, 40.0)
    return drawing


CASES = {
    "base": base,
    "shield_short": shield_short,
    "shield_gaps_narrow_left": lambda: shield_gaps(GRID, 2 * GRID),
    "shield_gaps_narrow_right": lambda: shield_gaps(2 * GRID, GRID),
    "dummy_missing": dummy_missing,
    "edge_column_missing": edge_column_missing,
    "edge_unit_on_p": edge_unit_on_p,
    "p_ring_gap": p_ring_gap,
    "p_ring_vcm": p_ring_vcm,
    "n_ring_missing": n_ring_missing,
    "n_ring_vss": n_ring_vss,
    "reset_route_long": reset_route_long,
    "reset_patch_missing": reset_patch_missing,
    "nfet_on": lambda: plate_on_nfet("vss", gate_on_vdd),
    "nfet_on_without_pfet": lambda: without_pfet(plate_on_nfet("vss", gate_on_vdd)),
    "nfet_gate_on_signal": lambda: plate_on_nfet("vss", gate_on_signal),
    "nfet_on_to_vcm": lambda: plate_on_nfet("vcm", gate_on_vdd),
    "pfet_on": plate_on_pfet,
    "no_top_label": lambda: without_label("top"),
    "no_vdd_label": lambda: without_label("vdd"),
    "nfet_on_no_vdd_label": nfet_on_no_vdd_label,
    "unknown_layer": unknown_layer,
    "label_off_metal": label_off_metal,
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        draw().layout(name).write(os.path.join(folder, name + ".gds"))

    # a second cell that nothing instances
    layout = base().layout("two_top_cells")
    spare = layout.create_cell("spare")
    spare.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(0, 0, 1000, 1000))
    layout.write(os.path.join(folder, "two_top_cells.gds"))

    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("not a stream\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: layout_cases.py FOLDER")
    main(sys.argv[1])
