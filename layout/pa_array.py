# PA unit array layout

import os
import sys
from pathlib import Path

KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path += [str(KLAYOUT_TECH / "python"), str(KLAYOUT_TECH / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
PIN_LAYERS = {"Metal2": (10, 2), "Metal4": (50, 2), "TopMetal1": (126, 2)}
TEXT_LAYERS = {"Metal2": (10, 25), "Metal4": (50, 25), "TopMetal1": (126, 25)}

GROUP_SIZES = [1, 3, 5, 5, 3, 1]
PA_COUNT = 3
ROWS = 9
COLUMNS = 12
DRAINS = ["OUTP1", "OUTN1", "OUTP2", "OUTN2", "OUTP3", "OUTN3"]

# Cell pitch and the y of every horizontal feature inside a row, in um
CELL_W = 10.0
LOAD_W = 5.0
ROW_H = 17.75
RAIL = (0.15, 0.61)
VBN_BAR = (8.66, 8.92)
VCAS_BAR = (16.91, 17.17)
P_TRACK_Y0 = 2.7
P_TRACK_PITCH = 0.5
P_TRACK_W = 0.24
VSSP_TRACK = 10
DRAIN_TRACK_Y0 = 10.1
DRAIN_TRACK_PITCH = 0.9
DRAIN_TRACK_W = 0.4

# Drain slots mirrored about a VSSP shield, so that OUTP and OUTN see the same wire and touch only once
DRAIN_SLOTS = {"OUTP1": 0, "OUTP2": 1, "OUTP3": 2, "OUTN3": 4, "OUTN2": 5, "OUTN1": 6}
SHIELD_SLOT = 3
P_STUB_X = 2.35
LOAD_P_STUB_X = 2.5
DRAIN_STUB_X = 6.9
VIA = 0.19


# The VSSP track keeps 1 um from P10, which would otherwise carry 190 fF more than the other lines
def p_track_centre(index):
    if index == VSSP_TRACK:
        return 8.62
    return P_TRACK_Y0 + index * P_TRACK_PITCH + P_TRACK_W / 2


def drain_track_centre(slot):
    return DRAIN_TRACK_Y0 + slot * DRAIN_TRACK_PITCH + DRAIN_TRACK_W / 2


# Neighbouring pulse tracks alternate between Metal3 and Metal5, which cuts the side coupling between them.
# The metals swap from row to row so that odd and even lines carry the same load.
def p_track_layer(index, row):
    if index == VSSP_TRACK:
        return "Metal3"
    return "Metal3" if (index + row) % 2 == 0 else "Metal5"


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, cell, layer, x, y, size=VIA):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # Via stack between two metals, with a pad on each metal in between
    def stack(self, cell, x, y, one, other):
        first, last = sorted((METALS.index(one), METALS.index(other)))
        for level in range(first, last):
            if VIAS[level] == "TopVia1":
                self.square(cell, "Metal5", x, y, 0.62)
                self.square(cell, "TopVia1", x, y, 0.42)
            else:
                self.square(cell, VIAS[level], x, y)
            if level + 1 < last and METALS[level + 1] != "Metal5":
                self.box(cell, METALS[level + 1], x - 0.28, y - 0.15, x + 0.28, y + 0.15)

    def pcell(self, name, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        if cell is None:
            raise SystemExit(f"error: PCell {name} {params} was not created")
        return cell

    def place(self, parent, child, x, y):
        parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))

    def label(self, cell, layer, text, x1, y1, x2, y2):
        cell.shapes(self.layout.layer(*PIN_LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
        cell.shapes(self.layout.layer(*TEXT_LAYERS[layer])).insert(
            db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    # Via1 onto a 0.16 um device strip, which is too narrow to enclose it
    def strip_via1(self, cell, x, y):
        self.box(cell, "Metal1", x - 0.125, y - 0.145, x + 0.125, y + 0.145)
        self.square(cell, "Via1", x, y)


class Device:
    def __init__(self, drawing, x, y, width, length, fingers, pitch, finger_l):
        self.cell = drawing.pcell("nmos", w=f"{width}u", l=f"{length}u", ng=fingers)
        self.x, self.y = x, y
        self.fingers = fingers
        self.pitch = pitch
        self.finger_l = finger_l

    def strip(self, index):
        return self.x + 0.15 + index * self.pitch

    def finger(self, index):
        return self.x + 0.34 + index * self.pitch + self.finger_l / 2

    def sources(self):
        return [self.strip(i) for i in range(0, self.fingers + 1, 2)]

    def drains(self):
        return [self.strip(i) for i in range(1, self.fingers + 1, 2)]


# Gate bar of poly across all fingers, with one contact per finger and Metal1 over it
def gate_bar(drawing, cell, device, bottom, metal=False):
    left = device.finger(0) - device.finger_l / 2 - 0.1
    right = device.finger(device.fingers - 1) + device.finger_l / 2 + 0.1
    drawing.box(cell, "GatPoly", left, bottom, right, bottom + 0.42)
    for i in range(device.fingers):
        drawing.square(cell, "Cont", device.finger(i), bottom + 0.21, 0.16)
    if metal:
        drawing.box(cell, "Metal1", left, bottom + 0.06, right, bottom + 0.36)


def half_stack_cell(drawing):
    cell = drawing.layout.create_cell("pa_half")
    source = Device(drawing, 0.4, 1.4, 56, 0.7, 8, 1.08, 0.7)
    switch = Device(drawing, 0.6, 9.9, 24, 0.13, 4, 0.51, 0.13)
    cascode = Device(drawing, 3.9, 12.9, 30, 0.25, 8, 0.63, 0.25)
    for device in (source, switch, cascode):
        drawing.place(cell, device.cell, device.x, device.y)
    drawing.place(cell, drawing.pcell("ptap1", w="9.4u", l="0.36u"), 0.3, 0.2)

    # Take the source strips down to the tap rail
    for x in source.sources():
        drawing.box(cell, "Metal1", x - 0.08, 0.5, x + 0.08, 1.45)

    # Join the gates (VBN, switch gate, VCAS)
    gate_bar(drawing, cell, source, 8.58)
    gate_bar(drawing, cell, switch, 9.30, metal=True)
    gate_bar(drawing, cell, cascode, 16.83)
    drawing.square(cell, "Via1", P_STUB_X, 9.51)
    drawing.box(cell, "Metal2", P_STUB_X - 0.15, 9.36, P_STUB_X + 0.15, 9.66)

    # Join the source drains to the switch sources (tail)
    drawing.box(cell, "Metal2", 0.45, 1.6, 8.3, 1.9)
    for x in source.drains():
        drawing.strip_via1(cell, x, 1.75)
    drawing.box(cell, "Metal2", 0.45, 1.6, 0.75, 10.6)
    drawing.box(cell, "Metal2", 0.45, 10.3, 2.94, 10.6)
    for x in switch.sources():
        drawing.strip_via1(cell, x, 10.45)

    # Join the switch drains to the cascode sources (mid)
    drawing.box(cell, "Metal2", 1.1, 13.3, 9.25, 13.6)
    for x in switch.drains() + cascode.sources():
        drawing.strip_via1(cell, x, 13.45)

    # Strap the cascode drains for the stub that the top cell draws
    drawing.box(cell, "Metal2", 4.5, 15.0, 8.65, 15.3)
    for x in cascode.drains():
        drawing.strip_via1(cell, x, 15.15)
    drawing.square(cell, "Via2", DRAIN_STUB_X, 15.15)
    return cell


def load_cell(drawing):
    cell = drawing.layout.create_cell("pa_load")
    load = Device(drawing, 0.3, 9.9, 48, 0.13, 8, 0.51, 0.13)
    drawing.place(cell, load.cell, load.x, load.y)
    drawing.place(cell, drawing.pcell("ptap1", w="4.4u", l="0.36u"), 0.3, 0.2)
    gate_bar(drawing, cell, load, 9.30, metal=True)
    drawing.square(cell, "Via1", LOAD_P_STUB_X, 9.51)
    drawing.box(cell, "Metal2", LOAD_P_STUB_X - 0.15, 9.36, LOAD_P_STUB_X + 0.15, 9.66)

    # Take every strip to the VSSP track
    drawing.box(cell, "Metal2", 0.3, 12.0, 4.68, 12.3)
    for i in range(load.fingers + 1):
        drawing.strip_via1(cell, load.strip(i), 12.15)
    drawing.square(cell, "Via2", 3.765, 12.15)
    drawing.box(cell, "Metal3", 3.615, p_track_centre(VSSP_TRACK) - 0.145, 3.915, 12.3)
    return cell


# Order each PA's units so that every group is spread along the sequence
def unit_sequence():
    per_pa = []
    for pa in range(1, PA_COUNT + 1):
        keyed = []
        for group, size in enumerate(GROUP_SIZES, 1):
            for unit in range(size):
                keyed.append(((unit + 0.5) / size, group, pa))
        keyed.sort()
        per_pa.append([(pa, group) for _, group, pa in keyed])
    return [per_pa[pa][i] for i in range(len(per_pa[0])) for pa in range(PA_COUNT)]


# Half stack A at a position, B at its mirror through the array centre
def placement():
    first_halves = [(row, column) for row in range(ROWS) for column in range(COLUMNS)
                    if row < ROWS // 2 or (row == ROWS // 2 and column < COLUMNS // 2)]
    first_halves = [(row, column if row % 2 == 0 else COLUMNS - 1 - column) for row, column in first_halves]
    sites = {}
    for (pa, group), (row, column) in zip(unit_sequence(), first_halves):
        pulse = 2 * pa - 2 + group
        drain = 2 * (pa - 1) + (0 if group % 2 else 1)
        sites[(row, column)] = (pulse, drain, pa, group)
        sites[(ROWS - 1 - row, COLUMNS - 1 - column)] = (pulse, drain, pa, group)
    if len(sites) != ROWS * COLUMNS:
        raise SystemExit("error: the placement leaves sites empty")
    return sites


def check_centroids(sites):
    centre = ((ROWS - 1) / 2, (COLUMNS - 1) / 2)
    groups = {}
    for (row, column), (_, _, pa, group) in sites.items():
        groups.setdefault((pa, group), []).append((row, column))
    worst = 0.0
    for (pa, group), places in sorted(groups.items()):
        if len(places) != 2 * GROUP_SIZES[group - 1]:
            raise SystemExit(f"error: PA {pa} group {group} has {len(places)} half stacks")
        row = sum(p[0] for p in places) / len(places)
        column = sum(p[1] for p in places) / len(places)
        worst = max(worst, abs(row - centre[0]), abs(column - centre[1]))
    print(f"{len(groups)} groups, worst centroid offset {worst:.3f} sites")


def main():
    root = Path(__file__).resolve().parent.parent
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build/gds/pa_array.gds"
    drawing = Drawing()
    top = drawing.layout.create_cell("pa_array")
    half = half_stack_cell(drawing)
    load = load_cell(drawing)

    sites = placement()
    check_centroids(sites)

    # Stack the rows from the bottom: two load rows, a dummy row, the array and a dummy row
    loads = [pulse for pulse in range(1, 11) for _ in range(9 - count_units(pulse))]
    loads_per_row = (len(loads) + 1) // 2
    kinds = ["load", "load", "dummy"] + ["array"] * ROWS + ["dummy"]
    array_w = (COLUMNS + 2) * CELL_W
    vssp_x = array_w + 0.5
    drain_x = [array_w + 3.5 + 4.0 * k for k in range(len(DRAINS))]
    pulse_x = [-4.0 - 1.5 * k for k in range(10)]
    vbn_x, vcas_x = -2.0, -3.0
    devices = {"half stacks": 0, "dummies": 0, "loads": 0}
    pulse_rows = []
    drain_rows = []
    bar_rows = []

    for row_index, kind in enumerate(kinds):
        y0 = row_index * ROW_H

        # Run the rail and the VSSP track out to the VSSP trunk
        drawing.box(top, "Metal1", 0, y0 + RAIL[0], vssp_x + 2.0, y0 + RAIL[1])
        drawing.square(top, "Via1", vssp_x + 1.0, y0 + sum(RAIL) / 2)
        vssp_y = y0 + p_track_centre(VSSP_TRACK)
        drawing.box(top, "Metal3", 0, vssp_y - P_TRACK_W / 2, vssp_x + 2.0, vssp_y + P_TRACK_W / 2)
        drawing.square(top, "Via2", vssp_x + 1.0, vssp_y)

        if kind == "load":
            row_loads = loads[:loads_per_row] if row_index == 0 else loads[loads_per_row:]
            for column, pulse in enumerate(row_loads):
                x0 = column * LOAD_W
                drawing.place(top, load, x0, y0)
                pulse_stub(drawing, top, x0 + LOAD_P_STUB_X, y0, pulse - 1, row_index)
                devices["loads"] += 1
            pulse_rows.append((y0, row_index))
            continue

        # Run the VBN and VCAS bars out to their trunks
        drawing.box(top, "Metal1", vbn_x, y0 + VBN_BAR[0], array_w, y0 + VBN_BAR[1])
        drawing.square(top, "Via1", vbn_x + 0.3, y0 + sum(VBN_BAR) / 2)
        drawing.box(top, "Metal1", vcas_x, y0 + VCAS_BAR[0], array_w, y0 + VCAS_BAR[1])
        drawing.square(top, "Via1", vcas_x + 0.3, y0 + sum(VCAS_BAR) / 2)
        bar_rows.append(y0)

        for column in range(COLUMNS + 2):
            x0 = column * CELL_W
            drawing.place(top, half, x0, y0)
            site = sites.get((row_index - 3, column - 1)) if kind == "array" else None
            if site is None:
                pulse_stub(drawing, top, x0 + P_STUB_X, y0, VSSP_TRACK, row_index)
                drain_stub(drawing, top, x0, y0, None)
                devices["dummies"] += 1
            else:
                pulse, drain = site[0], site[1]
                pulse_stub(drawing, top, x0 + P_STUB_X, y0, pulse - 1, row_index)
                drain_stub(drawing, top, x0, y0, drain)
                devices["half stacks"] += 1
        if kind == "array":
            pulse_rows.append((y0, row_index))
            drain_rows.append(y0)

    # Draw the pulse tracks of every array and load row, and the drain tracks of every array row
    for y0, row_index in pulse_rows:
        for k in range(10):
            y = y0 + p_track_centre(k)
            layer = p_track_layer(k, row_index)
            drawing.box(top, layer, pulse_x[k], y - P_TRACK_W / 2, array_w, y + P_TRACK_W / 2)
            drawing.stack(top, pulse_x[k] + 0.25, y, layer, "Metal4")
    for y0 in drain_rows:
        for k in range(len(DRAINS)):
            y = y0 + drain_track_centre(DRAIN_SLOTS[DRAINS[k]])
            drawing.box(top, "Metal5", 0, y - DRAIN_TRACK_W / 2, drain_x[k] + 1.4, y + DRAIN_TRACK_W / 2)
            drawing.stack(top, drain_x[k] + 1.0, y, "Metal5", "TopMetal1")
        y = y0 + drain_track_centre(SHIELD_SLOT)
        drawing.box(top, "Metal5", 0, y - DRAIN_TRACK_W / 2, vssp_x + 2.0, y + DRAIN_TRACK_W / 2)
        drawing.stack(top, vssp_x + 1.0, y, "Metal5", "Metal2")

    # Draw the trunks and label the ports
    height = len(kinds) * ROW_H
    low = min(pulse_rows)[0] + p_track_centre(0) - 0.4
    high = max(pulse_rows)[0] + p_track_centre(9) + 0.4
    for k in range(10):
        drawing.box(top, "Metal4", pulse_x[k], low, pulse_x[k] + 0.5, high)
        drawing.label(top, "Metal4", f"P{k + 1}", pulse_x[k], high - 1.0, pulse_x[k] + 0.5, high)
    low = min(drain_rows) + drain_track_centre(0) - 1.0
    high = max(drain_rows) + drain_track_centre(6) + 1.0
    for k, name in enumerate(DRAINS):
        drawing.box(top, "TopMetal1", drain_x[k], low, drain_x[k] + 2.0, high)
        drawing.label(top, "TopMetal1", name, drain_x[k], high - 2.0, drain_x[k] + 2.0, high)
    low, high = min(bar_rows) + VBN_BAR[0] - 0.2, max(bar_rows) + VCAS_BAR[1] + 0.2
    drawing.box(top, "Metal2", vbn_x, low, vbn_x + 0.6, high)
    drawing.label(top, "Metal2", "VBN", vbn_x, high - 1.0, vbn_x + 0.6, high)
    drawing.box(top, "Metal2", vcas_x, low, vcas_x + 0.6, high)
    drawing.label(top, "Metal2", "VCAS", vcas_x, high - 1.0, vcas_x + 0.6, high)
    drawing.box(top, "Metal2", vssp_x, 0, vssp_x + 2.0, height)
    drawing.label(top, "Metal2", "VSSP", vssp_x, height - 2.0, vssp_x + 2.0, height)

    print(", ".join(f"{count} {name}" for name, count in devices.items()))
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))
    box = top.dbbox()
    print(f"wrote {output}, {box.width():.1f} x {box.height():.1f} um")


def count_units(pulse):
    return sum(GROUP_SIZES[pulse - (2 * pa - 2) - 1] for pa in range(1, PA_COUNT + 1)
               if 1 <= pulse - (2 * pa - 2) <= len(GROUP_SIZES))


# Take a switch gate down to its pulse track
def pulse_stub(drawing, top, x, y0, track, row):
    y = y0 + p_track_centre(track)
    drawing.box(top, "Metal2", x - 0.15, y - 0.145, x + 0.15, y0 + 9.66)
    drawing.stack(top, x, y, "Metal2", p_track_layer(track, row))


# Take a cascode drain to its drain track, or a dummy's to the VSSP track
def drain_stub(drawing, top, x0, y0, track):
    x = x0 + DRAIN_STUB_X
    strap = y0 + 15.15
    if track is None:
        y = y0 + p_track_centre(VSSP_TRACK)
        drawing.box(top, "Metal3", x - 0.15, y - 0.145, x + 0.15, strap + 0.145)
        return
    y = y0 + drain_track_centre(DRAIN_SLOTS[DRAINS[track]])
    drawing.box(top, "Metal3", x - 0.15, min(y, strap) - 0.145, x + 0.15, max(y, strap) + 0.145)
    drawing.stack(top, x, y, "Metal3", "Metal5")


if __name__ == "__main__":
    main()
