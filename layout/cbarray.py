import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# FLOORPLAN
# A 4 x 4 grid of equal MIM units: the inner 2 x 2 holds the C_B halves as
# A B / B A, and the ring around them is vss dummies. Rows and columns count
# from the bottom left. sum and vg leave on the left, the switches and their
# control pads sit on the right.
UNIT = 15.67  # MIM side of one half of C_Bu
GAP = 2.6
PITCH = UNIT + GAP
PLATE_INSET = 0.275  # TopMetal1 of the cmim PCell inside its MIM
BRIDGE = 2.0  # TopMetal1 bridge width
BOTTOM_MARGIN = 0.6  # Metal5 of the cmim PCell around its MIM
ORIGIN = 1.0  # lower left MIM corner of the grid
SPAN = 4 * UNIT + 3 * GAP
ACTIVE = {(1, 2): "a", (2, 1): "a", (2, 2): "b", (1, 1): "b"}

RAIL = 2.0
HEIGHT = round(ORIGIN + SPAN + 1.0, 3)
CENTRE = round(ORIGIN + 2 * PITCH - GAP / 2, 3)  # middle of the centre gap

# bottom-plate tracks on Metal3, offsets from CENTRE; unit B mirrors unit A
TRACK_NEAR = 6.0
TRACK_FAR = 11.0
TRACKS = {(1, 2): TRACK_NEAR, (2, 2): TRACK_FAR, (1, 1): -TRACK_NEAR, (2, 1): -TRACK_FAR}
LINE = 0.5
VG_Y = 4.5

# switch column
ARRAY_RIGHT = ORIGIN + SPAN + BOTTOM_MARGIN
JUMPER_X = {"a": round(ARRAY_RIGHT + 1.0, 3), "b": round(ARRAY_RIGHT + 2.0, 3)}
VG_X = round(ARRAY_RIGHT + 3.0, 3)
SWITCH_X = round(ARRAY_RIGHT + 7.0, 3)  # local origin of a switch cell
SWITCH_Y = {"a": round(CENTRE + 2.0, 3), "b": round(CENTRE - 10.0, 3)}
WIDTH = round(SWITCH_X + 12.0, 3)
PAD = 1.0

# switch cell, local um
NMOS_GND_X = 0.0
NMOS_VG_X = 3.0
PMOS_X = 7.0
PTAP_X = -2.0
NTAP_X = 9.4
NTAP_Y = 2.5
BOT_Y = 0.5
VG_LINE_Y = 1.5
GATE_Y = 2.64  # NMOS gate contacts, and the c line
PMOS_GATE_Y = 6.64
CONTROL_BAR_Y = 7.6  # the complement line
STUB_X = -3.0
VSS_STRAP_X = PTAP_X + 0.5
VDDA_STRAP_X = NTAP_X + 0.5


def box(cell, spec, x1, y1, x2, y2):
    kit.rect(cell, spec, round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3))


def hline(cell, level, x1, x2, y, width=LINE):
    box(cell, kit.METAL[level], x1, y - width / 2, x2, y + width / 2)


def vline(cell, level, x, y1, y2, width=LINE):
    box(cell, kit.METAL[level], x - width / 2, y1, x + width / 2, y2)


def top_via(cell, x, y):
    """TopVia1 with its Metal5 landing; the TopMetal1 around it is drawn by the caller."""
    box(cell, kit.VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(cell, kit.METAL[5], x - 0.31, y - 0.31, x + 0.31, y + 0.31)


def gate_contact(cell, x, top, length):
    """Poly stub, contact and Metal1 above a single-finger gate whose channel ends at top."""
    box(cell, kit.GATPOLY, x - length / 2, top, x + length / 2, top + 0.9)
    box(cell, kit.CONT, x - 0.08, top + 0.56, x + 0.08, top + 0.72)
    box(cell, kit.METAL[1], x - 0.15, top + 0.49, x + 0.15, top + 0.79)


def draw_switch(layout):
    """Bottom-plate switch of one unit: NMOS to vss, NMOS and PMOS to vg."""
    cell = layout.create_cell("cbarray_switch")

    # devices
    nmos = kit.pcell(layout, "nmosHV", w="2u", l="0.6u", ng="1")
    pmos = kit.pcell(layout, "pmosHV", w="6u", l="0.5u", ng="1")
    kit.place(cell, nmos, NMOS_GND_X, 0)
    kit.place(cell, nmos, NMOS_VG_X, 0)
    kit.place(cell, pmos, PMOS_X, 0)
    gate_contact(cell, NMOS_GND_X + 0.64, 2.0, 0.6)
    gate_contact(cell, NMOS_VG_X + 0.64, 2.0, 0.6)
    gate_contact(cell, PMOS_X + 0.59, 6.0, 0.5)

    # taps
    ptap = kit.pcell(layout, "ptap1", w="1u", l="1u")
    ntap = kit.pcell(layout, "ntap1", w="1u", l="1u")
    kit.place(cell, ptap, PTAP_X, 0)
    kit.place(cell, ntap, NTAP_X, NTAP_Y)
    box(cell, kit.NWELL, PMOS_X - 0.62, -0.62, NTAP_X + 1.24, 6.62)
    box(cell, kit.METAL[1], PTAP_X + 0.25, 0.8, NMOS_GND_X + 0.23, 1.2)

    # bottom plate and vg lines
    left = {"gnd": NMOS_GND_X + 0.15, "vg": NMOS_VG_X + 0.15, "p": PMOS_X + 0.15}
    right = {"gnd": NMOS_GND_X + 1.13, "vg": NMOS_VG_X + 1.13, "p": PMOS_X + 1.03}
    hline(cell, 2, STUB_X, left["p"] + 0.15, BOT_Y, 0.3)
    for x in (right["gnd"], left["vg"], left["p"]):
        kit.via(cell, 1, 2, x, BOT_Y)
    hline(cell, 2, STUB_X, right["p"] + 0.15, VG_LINE_Y, 0.3)
    for x in (right["vg"], right["p"]):
        kit.via(cell, 1, 2, x, VG_LINE_Y)
    kit.via(cell, 2, 3, STUB_X, BOT_Y)
    kit.via(cell, 2, 3, STUB_X, VG_LINE_Y)

    # gates up to Metal3
    gnd_gate = NMOS_GND_X + 0.64
    vg_gate = NMOS_VG_X + 0.64
    p_gate = PMOS_X + 0.59
    for x, y in ((gnd_gate, GATE_Y), (vg_gate, GATE_Y), (p_gate, PMOS_GATE_Y)):
        kit.stack(cell, 1, 3, x, y)
    vline(cell, 3, gnd_gate, GATE_Y, CONTROL_BAR_Y + 0.2, 0.4)
    vline(cell, 3, p_gate, PMOS_GATE_Y, CONTROL_BAR_Y + 0.2, 0.4)

    ports = {
        "bot": (STUB_X, BOT_Y),
        "vg": (STUB_X, VG_LINE_Y),
        "c": (vg_gate, GATE_Y),
        "cb": (gnd_gate, CONTROL_BAR_Y),
    }
    return cell, ports


def grid_box(column, row):
    x = ORIGIN + column * PITCH
    y = ORIGIN + row * PITCH
    return x, y, x + UNIT, y + UNIT


def draw(layout, labels=True):
    cell = layout.create_cell("cbarray")
    mim = kit.pcell(layout, "cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")

    # MIM GRID
    for column in range(4):
        for row in range(4):
            x, y, _, _ = grid_box(column, row)
            kit.place(cell, mim, round(x, 3), round(y, 3))

    # top plates of both units on sum
    # Narrow TopMetal1 bridges instead of one sheet keep sum off the Metal5 rims
    # of the bottom plates. The three bridges mirror about the centre gap, so
    # A and B see the same extra coupling.
    left, _, _, _ = grid_box(1, 1)
    _, _, right, _ = grid_box(2, 1)
    _, lower, _, _ = grid_box(1, 2)
    _, _, _, upper = grid_box(1, 1)
    box(cell, kit.METAL[6], left + PLATE_INSET, upper - 1.0, left + PLATE_INSET + BRIDGE, lower + 1.0)
    for row in (1, 2):
        _, y1, _, y2 = grid_box(1, row)
        middle = (y1 + y2) / 2
        box(cell, kit.METAL[6], left + UNIT - 1.0, middle - BRIDGE / 2, right - UNIT + 1.0, middle + BRIDGE / 2)

    # DUMMY RING
    # Each gap between ring neighbours gets a Metal5 and a TopMetal1 bridge with
    # a TopVia1, so every dummy has both plates on one net.
    ring = [(0, 0), (1, 0), (2, 0), (3, 0), (3, 1), (3, 2), (3, 3), (2, 3), (1, 3), (0, 3), (0, 2), (0, 1)]
    for index, (column, row) in enumerate(ring):
        following = ring[(index + 1) % len(ring)]
        ax1, ay1, ax2, ay2 = grid_box(column, row)
        bx1, by1, bx2, by2 = grid_box(*following)
        if row == following[1]:
            gap_x1, gap_x2 = min(ax2, bx2), max(ax1, bx1)
            middle_y = (ay1 + ay2) / 2
            box(cell, kit.METAL[5], gap_x1, middle_y - 1.0, gap_x2, middle_y + 1.0)
            box(cell, kit.METAL[6], gap_x1 - PLATE_INSET - 0.5, middle_y - 1.0, gap_x2 + PLATE_INSET + 0.5, middle_y + 1.0)
            top_via(cell, (gap_x1 + gap_x2) / 2, middle_y)
        else:
            gap_y1, gap_y2 = min(ay2, by2), max(ay1, by1)
            middle_x = (ax1 + ax2) / 2
            box(cell, kit.METAL[5], middle_x - 1.0, gap_y1, middle_x + 1.0, gap_y2)
            box(cell, kit.METAL[6], middle_x - 1.0, gap_y1 - PLATE_INSET - 0.5, middle_x + 1.0, gap_y2 + PLATE_INSET + 0.5)
            top_via(cell, middle_x, (gap_y1 + gap_y2) / 2)

    # dummies down to the vss rail
    for column in range(4):
        x1, _, x2, _ = grid_box(column, 0)
        kit.stack(cell, 3, 5, round((x1 + x2) / 2, 3), RAIL / 2, columns=2, rows=2)

    # SUM
    # sum drops to Metal3 in the centre gap at the left edge of the inner
    # columns, between the Metal5 of an A half and a B half, so both see the
    # same fringe.
    x1, _, _, _ = grid_box(1, 1)
    drop_x = round(x1 + 1.0, 3)
    stack_x = round(x1 + 1.8, 3)
    box(cell, kit.METAL[5], drop_x - 0.31, CENTRE - 0.31, stack_x + 0.2, CENTRE + 0.31)
    top_via(cell, drop_x, CENTRE)
    kit.stack(cell, 3, 5, stack_x, CENTRE)
    hline(cell, 3, 0, stack_x, CENTRE)

    # BOTTOM PLATES
    for (column, row), unit in ACTIVE.items():
        x1, _, x2, _ = grid_box(column, row)
        y = round(CENTRE + TRACKS[(column, row)], 3)
        x = round((x1 + x2) / 2, 3)
        kit.stack(cell, 3, 5, x, y)
        hline(cell, 3, x, JUMPER_X[unit], y)
        kit.via(cell, 2, 3, JUMPER_X[unit], y)

    # SWITCHES
    switch, switch_ports = draw_switch(layout)
    for unit in ("a", "b"):
        kit.place(cell, switch, SWITCH_X, SWITCH_Y[unit])
    jumper_ends = {"a": [], "b": []}
    for (column, row), unit in ACTIVE.items():
        jumper_ends[unit].append(CENTRE + TRACKS[(column, row)])
    for unit in ("a", "b"):
        bot_x, bot_y = switch_ports["bot"]
        y = round(SWITCH_Y[unit] + bot_y, 3)
        jumper_ends[unit].append(y)
        vline(cell, 2, JUMPER_X[unit], min(jumper_ends[unit]) - LINE / 2, max(jumper_ends[unit]) + LINE / 2)
        kit.via(cell, 2, 3, JUMPER_X[unit], y)
        hline(cell, 3, JUMPER_X[unit], SWITCH_X + bot_x, y, 0.4)

    # vg from the left edge under the bottom dummy row
    hline(cell, 3, 0, VG_X, VG_Y)
    kit.via(cell, 2, 3, VG_X, VG_Y)
    vg_x, vg_y = switch_ports["vg"]
    vg_top = round(SWITCH_Y["a"] + vg_y, 3)
    vline(cell, 2, VG_X, VG_Y - LINE / 2, vg_top + LINE / 2)
    for unit in ("a", "b"):
        y = round(SWITCH_Y[unit] + vg_y, 3)
        kit.via(cell, 2, 3, VG_X, y)
        hline(cell, 3, VG_X, SWITCH_X + vg_x, y, 0.4)

    # supplies: Metal1 straps through both taps
    low = round(SWITCH_Y["b"], 3)
    vline(cell, 1, SWITCH_X + VSS_STRAP_X, RAIL / 2, SWITCH_Y["a"] + 1.0)
    kit.stack(cell, 1, 3, SWITCH_X + VSS_STRAP_X, RAIL / 2, columns=1, rows=2)
    vline(cell, 1, SWITCH_X + VDDA_STRAP_X, low + NTAP_Y, HEIGHT - RAIL / 2)
    kit.stack(cell, 1, 3, SWITCH_X + VDDA_STRAP_X, HEIGHT - RAIL / 2, columns=1, rows=2)

    # control lines to the right edge
    controls = {"a": ("cba", "cbab"), "b": ("cbb", "cbbb")}
    pads = {}
    for unit in ("a", "b"):
        true_name, complement_name = controls[unit]
        for name, key in ((true_name, "c"), (complement_name, "cb")):
            x, y = switch_ports[key]
            y = round(SWITCH_Y[unit] + y, 3)
            hline(cell, 3, SWITCH_X + x, WIDTH, y, 0.4)
            pads[name] = (WIDTH - PAD, y - PAD / 2, WIDTH, y + PAD / 2)

    # PORTS
    pads["vss"] = (0, 0, WIDTH, RAIL)
    pads["vdda"] = (0, HEIGHT - RAIL, WIDTH, HEIGHT)
    pads["sum"] = (0, CENTRE - PAD / 2, PAD, CENTRE + PAD / 2)
    pads["vg"] = (0, VG_Y - PAD / 2, PAD, VG_Y + PAD / 2)
    ports = {}
    for name, (x1, y1, x2, y2) in pads.items():
        x1, y1, x2, y2 = (round(value, 3) for value in (x1, y1, x2, y2))
        if labels:
            kit.pin(cell, 3, name, x1, y1, x2, y2)
        else:
            box(cell, kit.METAL[3], x1, y1, x2, y2)
        ports[name] = (3, db.DBox(x1, y1, x2, y2))
    return cell, ports


if __name__ == "__main__":
    kit.write(draw, sys.argv[1])
