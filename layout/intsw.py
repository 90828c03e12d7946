import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

THICK_OXIDE = (44, 0)
PSD = (14, 0)

# FLOORPLAN
# Every device has two fingers, so its outer diffusions share a net and the
# cell mirrors about the axis through M3. Columns are the diffusion strips.
AXIS = 10.3
PITCH = 2.8  # device centre to device centre
COLUMN = 0.93  # centre diffusion to outer diffusion column
NMOS_Y = 2.2  # bottom of a 2 um NMOS finger; the 1 um fingers of the 2 um devices start 1 um higher
PMOS_Y = 8.5  # bottom of the PMOS fingers (3 um or 6 um)
ELECTRODE_BAR = 1.45
SUM_BAR = 15.0
VS_BAR = 15.6
NMOS_VIA = NMOS_Y + 1.0
PMOS_VIA = PMOS_Y + 0.5
LINE_WIDTH = 0.3
TRACK = 0.29  # Metal3 columns and every via landing
SHIELD = 7.43  # axis to the vss strips outside the outer columns
REACH = 7.7  # axis to the ends of the taps
WIDTH = AXIS + 8.0
TOP = 17.44  # NWell edge above the ntap
PAD = 1.0

# control lines from the bottom up, with rst and rstb outermost so that the M3 gate drops stay short
LINES = ["rst", "sel1", "sel2", "sel1b", "sel2b", "rstb"]
LINE_Y = {name: 5.0 + 0.6 * index for index, name in enumerate(LINES)}


def box(cell, spec, x1, y1, x2, y2):
    kit.rect(cell, spec, round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3))


def nmos(cell, layout, centre, w, l, gate, contact_x):
    """Two-finger NMOS with its top at NMOS_Y + 2 and a gate contact above it."""
    finger = w / 2
    device = kit.pcell(layout, "nmosHV", w=f"{w:g}u", l=f"{l:g}u", ng="2")
    origin = centre - _half_active(l)
    top = NMOS_Y + 2.0
    kit.place(cell, device, round(origin, 3), round(top - finger, 3))

    # gate bar, contact and drop
    box(cell, kit.GATPOLY, origin + 0.34, top + 0.14, origin + 2 * _half_active(l) - 0.34, top + 0.54)
    box(cell, kit.CONT, contact_x - 0.08, top + 0.31, contact_x + 0.08, top + 0.47)
    line = LINE_Y[gate]
    box(cell, kit.METAL[1], contact_x - 0.145, top + 0.245, contact_x + 0.145, line + 0.145)
    kit.via(cell, 1, 2, contact_x, line)
    return top - finger


def pmos(cell, layout, centre, w, l, gate, contact_x):
    """Two-finger PMOS with its bottom at PMOS_Y and a gate contact below it."""
    device = kit.pcell(layout, "pmosHV", w=f"{w:g}u", l=f"{l:g}u", ng="2")
    origin = centre - _half_active(l)
    kit.place(cell, device, round(origin, 3), PMOS_Y)

    # gate bar, contact and drop
    bottom = PMOS_Y
    box(cell, kit.GATPOLY, origin + 0.34, bottom - 0.54, origin + 2 * _half_active(l) - 0.34, bottom - 0.14)
    box(cell, kit.CONT, contact_x - 0.08, bottom - 0.47, contact_x + 0.08, bottom - 0.31)
    line = LINE_Y[gate]
    box(cell, kit.METAL[1], contact_x - 0.145, line - 0.145, contact_x + 0.145, bottom - 0.245)
    kit.via(cell, 1, 2, contact_x, line)


def _half_active(l):
    # 0.34 um of diffusion outside each finger and 0.38 um between them
    return 0.53 + l


def column(cell, x, n_via, low, high):
    """Metal3 strip over one diffusion column, with vias down to both rows."""
    for y in (n_via, PMOS_VIA):
        kit.via(cell, 1, 3, x, y)
        box(cell, kit.METAL[2], x - TRACK / 2, y - 0.26, x + TRACK / 2, y + 0.26)  # M2.d area
    box(cell, kit.METAL[3], x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)


def half(cell, layout, side, electrode, select, select_b):
    """One electrode's pair of transmission gates; side is -1 (left) or +1 (right)."""
    sense = AXIS + side * PITCH  # to sum
    common = AXIS + 2 * side * PITCH  # to vs

    # sum switch: sum in the middle, electrode outside; half-size NMOS, full-size PMOS
    low = nmos(cell, layout, sense, 2.0, 0.6, select, sense + side * 0.49)
    pmos(cell, layout, sense, 12.0, 0.5, select_b, sense - side * 0.44)

    # vs switch: vs in the middle, electrode outside; both halves half size
    nmos(cell, layout, common, 2.0, 0.6, select_b, common + side * 0.49)
    pmos(cell, layout, common, 6.0, 0.5, select, common - side * 0.44)

    # diffusion columns, with the NMOS vias in the middle of their 1 um fingers
    n_via = low + 0.5
    for x in (sense - COLUMN, sense + COLUMN, common - COLUMN, common + COLUMN):
        column(cell, x, n_via, ELECTRODE_BAR, PMOS_VIA)
        kit.via(cell, 2, 3, x, ELECTRODE_BAR)
    column(cell, sense, n_via, n_via, SUM_BAR)
    kit.via(cell, 2, 3, sense, SUM_BAR)
    column(cell, common, n_via, n_via, VS_BAR)
    kit.via(cell, 2, 3, common, VS_BAR)

    # electrode bar and pad at the bottom edge
    inner, outer = sense - side * COLUMN, common + side * COLUMN
    box(cell, kit.METAL[2], inner, ELECTRODE_BAR - LINE_WIDTH / 2, outer, ELECTRODE_BAR + LINE_WIDTH / 2)
    middle = (sense + common) / 2
    pad = db.DBox(middle - 0.6, 0.0, middle + 0.6, ELECTRODE_BAR + TRACK / 2)
    return {electrode: (3, pad)}


def draw(layout, labels=True):
    cell = layout.create_cell("intsw")
    ports = {}

    # ELECTRODE HALVES
    ports.update(half(cell, layout, -1, "e1", "sel1", "sel1b"))
    ports.update(half(cell, layout, +1, "e2", "sel2", "sel2b"))

    # RESET SWITCH M3
    # Both fingers face sum in the middle, so one contact on the axis serves each gate.
    low = nmos(cell, layout, AXIS, 2.0, 0.6, "rst", AXIS)
    pmos(cell, layout, AXIS, 6.0, 0.5, "rstb", AXIS)
    m3_via = low + 0.5
    column(cell, AXIS, m3_via, m3_via, SUM_BAR)
    kit.via(cell, 2, 3, AXIS, SUM_BAR)
    for x in (AXIS - COLUMN, AXIS + COLUMN):
        column(cell, x, m3_via, m3_via, VS_BAR)
        kit.via(cell, 2, 3, x, VS_BAR)

    # SUM AND VS BARS
    box(cell, kit.METAL[2], AXIS - PITCH - TRACK / 2, SUM_BAR - LINE_WIDTH / 2, AXIS + PITCH + TRACK / 2, SUM_BAR + LINE_WIDTH / 2)
    box(cell, kit.METAL[2], AXIS - 2 * PITCH - TRACK / 2, VS_BAR - LINE_WIDTH / 2, AXIS + 2 * PITCH + TRACK / 2, VS_BAR + LINE_WIDTH / 2)
    box(cell, kit.METAL[3], AXIS - TRACK / 2, SUM_BAR, AXIS + TRACK / 2, TOP - PAD)
    ports["sum"] = (3, db.DBox(AXIS - PAD / 2, TOP - PAD, AXIS + PAD / 2, TOP))
    # a vs pad either side of sum keeps the metal symmetric; the right one is the port
    for x in (AXIS - 1.8, AXIS + 1.8):
        kit.via(cell, 2, 3, x, VS_BAR)
        box(cell, kit.METAL[3], x - TRACK / 2, VS_BAR, x + TRACK / 2, TOP - PAD)
        box(cell, kit.METAL[3], x - PAD / 2, TOP - PAD, x + PAD / 2, TOP)
    ports["vs"] = (3, db.DBox(AXIS + 1.8 - PAD / 2, TOP - PAD, AXIS + 1.8 + PAD / 2, TOP))

    # CONTROL LINES
    # Pads at 1.25 um pitch on the left edge fan in to lines at 0.6 um pitch.
    centre = (LINE_Y["rst"] + LINE_Y["rstb"]) / 2
    line_end = AXIS + SHIELD + 0.3
    fan = {"sel2": (-0.625, None), "sel1b": (0.625, None),
           "sel1": (-1.875, 1.5), "sel2b": (1.875, 1.5),
           "rst": (-3.125, 2.1), "rstb": (3.125, 2.1)}
    for name, (offset, slot) in fan.items():
        pad_y = centre + offset
        line = LINE_Y[name]
        start = PAD / 2 if slot is None else slot
        if slot is not None:
            box(cell, kit.METAL[3], PAD, pad_y - LINE_WIDTH / 2, slot + TRACK / 2, pad_y + LINE_WIDTH / 2)
            box(cell, kit.METAL[3], slot - TRACK / 2, min(line, pad_y) - TRACK / 2, slot + TRACK / 2, max(line, pad_y) + TRACK / 2)
        kit.via(cell, 2, 3, start, line)
        box(cell, kit.METAL[2], start - TRACK / 2, line - LINE_WIDTH / 2, line_end, line + LINE_WIDTH / 2)
        ports[name] = (3, db.DBox(0.0, pad_y - PAD / 2, PAD, pad_y + PAD / 2))

    # WELLS AND OXIDE
    box(cell, THICK_OXIDE, AXIS - 7.3, NMOS_Y - 0.52, AXIS + 7.3, PMOS_Y + 6.62)
    box(cell, kit.NWELL, AXIS - REACH - 0.24, PMOS_Y - 0.62, AXIS + REACH + 0.24, TOP)
    box(cell, PSD, AXIS - 7.1, PMOS_Y - 0.6, AXIS + 7.1, PMOS_Y + 6.4)

    # SUPPLY RAILS
    ptap = kit.pcell(layout, "ptap1", w=f"{2 * REACH:.2f}u", l="0.8u")
    kit.place(cell, ptap, AXIS - REACH, 0.2)
    ntap = kit.pcell(layout, "ntap1", w=f"{2 * REACH:.2f}u", l="1u")
    kit.place(cell, ntap, AXIS - REACH, TOP - 1.24)
    corner = WIDTH - 0.06 - PAD / 2
    ports["vss"] = (3, db.DBox(corner - PAD / 2, 0.0, corner + PAD / 2, PAD))
    kit.via(cell, 1, 3, corner, TOP - 0.74, columns=2)
    ports["vdda"] = (3, db.DBox(corner - PAD / 2, TOP - PAD, corner + PAD / 2, TOP))

    # VSS SHIELDS
    # Without them e1 couples more than e2 to rst and rstb through the fan-in.
    # The right strip also ties the vss pad down to the ptap.
    for x in (AXIS - SHIELD, AXIS + SHIELD):
        kit.via(cell, 1, 3, x, 0.6, rows=2)
        box(cell, kit.METAL[3], x - TRACK / 2, 0.6, x + TRACK / 2, PMOS_Y + 6.1)

    # PORT PADS
    kit.pads(cell, ports, labels)
    return cell, ports


if __name__ == "__main__":
    kit.write(draw, sys.argv[1])
