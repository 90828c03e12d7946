import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

THICK_OXIDE = (44, 0)
PSD = (14, 0)

WIDTH = 7.4
PD_WIDTH = 59.6
HEIGHT = 11.4

# BANDS, BOTTOM UP
VSS_TOP = 2.0
PTAP_Y = 0.5
NMOS_OXIDE = (1.58, 4.72)  # thick oxide over the NMOS row, open over the input inverter
NMOS_Y = 2.1  # bottom of Mn1 and Mn2
INVERTER_N_Y = 3.6  # bottom of Min, level with the top of Mn1 and Mn2
GATE_Y = 4.45  # gate contacts of Min, Mip, Mn1 and Mn2
LOW_WELL = (4.72, 6.34)  # vddl well
VDDL_RAIL = (4.88, 5.68)
VDDL_TIE = (5.03, 5.53)
INVERTER_P_Y = 5.03  # bottom of Mip
CROSS_Y = 7.2  # lshift_pd only: outb over to the vddl-absent pull
HIGH_WELL = (8.14, 11.12)  # vdda well, also thick oxide; 1.8 um above the vddl well (NW.b1)
PGATE_Y = 8.35  # gate contacts of Mp1 and Mp2, and the out line between them
PMOS_Y = 8.76
VDDA_TIE = (10.0, 10.5)
VDDA_RAIL = HEIGHT - 1.4

# COLUMNS
OXIDE_EDGE = 1.6  # left end of the NMOS row's thick oxide
INVERTER_X = 0.4
IN_X = 1.75  # in riser, between the inverter and Mn1
HALVES = (0.7, 4.0)  # left ends of Mp1 and Mp2; Mn1 and Mn2 sit below with their drains in line
NMOS_SHIFT = 1.55
DRAIN = 2.53  # drain column from a half's left end
PGATE = 0.6  # Mp gate contact from a half's left end
PULL_X = WIDTH + 0.7  # left end of the Mw rows
KEEPER_X = WIDTH + 0.6  # left end of Mk
KEEPER_Y = 2.95

LANDING = 0.29
PAD = 1.0


def box(cell, spec, x1, y1, x2, y2):
    kit.rect(cell, spec, round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3))


def metal1_pad(cell, x, y):
    """0.31 um square, since a lone via landing of 0.29 um is under the Metal1 area (M1.d)."""
    box(cell, kit.METAL[1], x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def contact(cell, x, y):
    box(cell, kit.CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def poly_contact(cell, x, y1, y2, y):
    """A 0.3 um poly tab from y1 to y2 with a contact and its Metal1 at y."""
    box(cell, kit.GATPOLY, x - 0.15, y1, x + 0.15, y2)
    contact(cell, x, y)
    metal1_pad(cell, x, y)


def device(cell, kind, w, l, x, y):
    kit.place(cell, kit.pcell(cell.layout(), kind, w=w, l=l, ng="1"), x, y)


def tie(cell, x1, x2, y1, y2, pitch=0.72):
    """An n+ well tie: Activ, a row of contacts at pitch and Metal1 over it.

    Drawn here rather than as ntap1, whose nBuLay would have to stay 2.2 um from the other well (NBL.d).
    """
    box(cell, kit.ACTIV, x1, y1, x2, y2)
    box(cell, kit.METAL[1], x1, y1, x2, y2)
    middle = (y1 + y2) / 2
    count = int((x2 - x1 - 0.3) / pitch) + 1
    start = (x1 + x2) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        contact(cell, start + index * pitch, middle)


def frame(cell, width):
    """Rails, substrate and well ties, wells and thick oxide for a cell of this width."""
    layout = cell.layout()

    # VSS
    kit.place(cell, kit.pcell(layout, "ptap1", w=f"{width - 0.6:.2f}u", l="0.78u"), 0.3, PTAP_Y)
    for index in range(int((width - 1.6) / 1.5) + 1):
        kit.stack(cell, 1, 3, 0.8 + index * 1.5, PTAP_Y + 0.39)

    # WELLS AND OXIDE
    box(cell, kit.NWELL, 0.0, LOW_WELL[0], width, LOW_WELL[1])
    box(cell, kit.NWELL, 0.0, HIGH_WELL[0], width, HIGH_WELL[1])
    box(cell, THICK_OXIDE, 0.0, HIGH_WELL[0], width, HIGH_WELL[1])
    box(cell, THICK_OXIDE, OXIDE_EDGE, NMOS_OXIDE[0], width, NMOS_OXIDE[1])

    # VDDA
    # The tie is inset by 0.62 um from the ends, the well's enclosure inside thick oxide (NW.e1).
    tie(cell, 0.62, width - 0.62, *VDDA_TIE)
    middle = sum(VDDA_TIE) / 2
    for index in range(int((width - 1.6) / 1.5) + 1):
        kit.stack(cell, 1, 3, 0.9 + index * 1.5, middle)

    return {
        "vss": (3, db.DBox(0.0, 0.0, width, VSS_TOP)),
        "vddl": (3, db.DBox(0.0, VDDL_RAIL[0], width, VDDL_RAIL[1])),
        "vdda": (3, db.DBox(0.0, VDDA_RAIL, width, HEIGHT)),
    }


def shifter(cell):
    """Input inverter and latch, with the vddl tie; returns the signal ports."""
    # INPUT INVERTER
    device(cell, "nmos", "0.5u", "0.13u", INVERTER_X, INVERTER_N_Y)  # Min, drives only Mn2's gate
    device(cell, "pmos", "1u", "0.13u", INVERTER_X, INVERTER_P_Y)  # Mip, twice Min for the hole mobility
    gate_x = INVERTER_X + 0.405
    source_x, drain_x = INVERTER_X + 0.15, INVERTER_X + 0.66
    box(cell, kit.GATPOLY, gate_x - 0.065, INVERTER_N_Y + 0.5, gate_x + 0.065, INVERTER_P_Y)
    box(cell, kit.GATPOLY, gate_x - 0.15, GATE_Y - 0.15, gate_x + 0.15, GATE_Y + 0.15)
    contact(cell, gate_x, GATE_Y)
    box(cell, kit.METAL[1], source_x - 0.08, PTAP_Y + 0.5, source_x + 0.08, INVERTER_N_Y)
    inb_low, inb_high = INVERTER_N_Y + 0.25, INVERTER_P_Y + 0.5
    for y in (inb_low, inb_high):
        kit.via(cell, 1, 2, drain_x, y)
    box(cell, kit.METAL[2], drain_x - LANDING / 2, inb_low - LANDING / 2, drain_x + LANDING / 2, inb_high + LANDING / 2)

    # VDDL TIE
    # Mip's source reaches the tie over the top of Mip, clear of its drain.
    tie_left = 2.0
    tie(cell, tie_left, WIDTH - 0.3, *VDDL_TIE)
    middle = sum(VDDL_TIE) / 2
    for x in (2.9, 4.6, 6.3):
        kit.stack(cell, 1, 3, x, middle)
    loop = INVERTER_P_Y + 1.2
    box(cell, kit.METAL[1], source_x - 0.08, INVERTER_P_Y + 1.0, source_x + 0.08, loop + 0.2)
    box(cell, kit.METAL[1], source_x - 0.08, loop, tie_left + 0.2, loop + 0.2)
    box(cell, kit.METAL[1], tie_left, middle, tie_left + 0.2, loop + 0.2)

    # LATCH
    # Both halves are the same devices at the same offsets, so they differ only in the cross wiring.
    for left in HALVES:
        device(cell, "nmosHV", "2u", "0.45u", left + NMOS_SHIFT, NMOS_Y)  # Mn1, Mn2: 2x pull-down margin at sf cold
        device(cell, "pmosHV", "0.5u", "2u", left, PMOS_Y)  # Mp1, Mp2: weak, so Mn1 and Mn2 win
        nmos_gate = left + NMOS_SHIFT + 0.565
        box(cell, kit.GATPOLY, nmos_gate - 0.225, NMOS_Y + 2.0, nmos_gate + 0.225, GATE_Y + 0.2)
        contact(cell, nmos_gate, GATE_Y)
        metal1_pad(cell, nmos_gate, GATE_Y)
        source = left + NMOS_SHIFT + 0.15
        box(cell, kit.METAL[1], source - 0.08, PTAP_Y + 0.5, source + 0.08, NMOS_Y)
        box(cell, kit.METAL[1], left + 0.07, PMOS_Y + 0.5, left + 0.23, VDDA_TIE[0] + 0.1)
        poly_contact(cell, left + PGATE, PGATE_Y - 0.15, PMOS_Y - 0.18, PGATE_Y)
        drain = left + DRAIN
        kit.stack(cell, 1, 4, drain, NMOS_Y + 1.0)
        kit.stack(cell, 1, 4, drain, PMOS_Y + 0.25)
        box(cell, kit.METAL[1], drain - 0.08, PGATE_Y - 0.13, drain + 0.08, PMOS_Y)
    outb_x, out_x = (left + DRAIN for left in HALVES)

    # IN
    # The pad's riser drops to Metal1 beside Mn1, then one Metal1 line feeds Min, Mip and Mn1.
    mn1_gate = HALVES[0] + NMOS_SHIFT + 0.565
    in_drop = 3.0
    kit.stack(cell, 1, 4, IN_X, in_drop)
    box(cell, kit.METAL[4], IN_X - 0.2, 0.0, IN_X + 0.2, in_drop)
    box(cell, kit.METAL[1], IN_X - LANDING / 2, in_drop, IN_X + LANDING / 2, GATE_Y)
    box(cell, kit.METAL[1], gate_x - 0.13, GATE_Y - 0.13, mn1_gate + 0.13, GATE_Y + 0.13)

    # INB TO MN2
    mn2_gate = HALVES[1] + NMOS_SHIFT + 0.565
    kit.via(cell, 1, 2, mn2_gate, GATE_Y)
    box(cell, kit.METAL[2], drain_x - LANDING / 2, GATE_Y - 0.15, mn2_gate + LANDING / 2, GATE_Y + 0.15)

    # PMOS IMPLANT
    # One pSD over both PMOS, whose own pSD ends are 0.26 um apart (pSD.b).
    box(cell, PSD, HALVES[0] - 0.18, PMOS_Y - 0.4, HALVES[1] + 2.86, PMOS_Y + 0.9)

    # CROSS COUPLING
    # outb reaches Mp2's gate on Metal1; out crosses back to Mp1's gate on Metal2.
    box(cell, kit.METAL[1], outb_x - 0.08, PGATE_Y - 0.13, HALVES[1] + PGATE + 0.15, PGATE_Y + 0.13)
    mp1_gate = HALVES[0] + PGATE
    kit.via(cell, 1, 2, mp1_gate, PGATE_Y)
    kit.via(cell, 1, 2, out_x, PGATE_Y)
    box(cell, kit.METAL[2], mp1_gate - LANDING / 2, PGATE_Y - 0.15, out_x + LANDING / 2, PGATE_Y + 0.15)

    # OUTPUT RISERS
    for x in (outb_x, out_x):
        box(cell, kit.METAL[4], x - 0.2, NMOS_Y + 0.8, x + 0.2, HEIGHT)

    return {
        "in": (4, db.DBox(IN_X - PAD / 2, 0.0, IN_X + PAD / 2, PAD)),
        "outb": (4, db.DBox(outb_x - PAD / 2, HEIGHT - PAD, outb_x + PAD / 2, HEIGHT)),
        "out": (4, db.DBox(out_x - PAD / 2, HEIGHT - PAD, out_x + PAD / 2, HEIGHT)),
    }


def draw(layout, labels=True):
    cell = layout.create_cell("lshift")
    ports = frame(cell, WIDTH)
    ports.update(shifter(cell))
    kit.pads(cell, ports, labels)
    return cell, ports


def draw_pd(layout, labels=True):
    cell = layout.create_cell("lshift_pd")
    ports = frame(cell, PD_WIDTH)
    ports.update(shifter(cell))
    outb_x, out_x = (left + DRAIN for left in HALVES)

    # VDDL-ABSENT PULL
    # Mw2 below Mw1 on one poly sheet, both gated by vddl: Mw1's left end is vdda, Mw2's is outb,
    # and their right ends meet at pa.
    upper = PMOS_Y + 0.51
    device(cell, "pmosHV", "0.15u", "50u", PULL_X, PMOS_Y)  # Mw2, 50 um long to hold its draw through Mn1 near 60 nA
    device(cell, "pmosHV", "0.15u", "50u", PULL_X, upper)  # Mw1, in series with Mw2
    box(cell, kit.GATPOLY, PULL_X + 0.37, PMOS_Y - 0.105, PULL_X + 50.37, upper + 0.405)
    box(cell, kit.METAL[1], PULL_X + 50.51, PMOS_Y + 0.02, PULL_X + 50.67, upper + 0.28)
    box(cell, kit.METAL[1], PULL_X + 0.07, upper + 0.28, PULL_X + 0.23, VDDA_TIE[0] + 0.1)
    gate_x = PULL_X + 25.0
    poly_contact(cell, gate_x, PGATE_Y - 0.15, PMOS_Y - 0.105, PGATE_Y)
    kit.via(cell, 1, 2, gate_x, PGATE_Y)
    kit.via(cell, 2, 3, gate_x, sum(VDDL_TIE) / 2)
    box(cell, kit.METAL[2], gate_x - LANDING / 2, sum(VDDL_TIE) / 2, gate_x + LANDING / 2, PGATE_Y)

    # KEEPER
    device(cell, "nmosHV", "0.3u", "1u", KEEPER_X, KEEPER_Y)  # Mk, only holds out low once outb is up
    keeper_gate = KEEPER_X + 0.84
    keeper_contact = KEEPER_Y + 0.75
    poly_contact(cell, keeper_gate, KEEPER_Y + 0.48, keeper_contact + 0.15, keeper_contact)
    box(cell, kit.METAL[1], KEEPER_X + 0.07, PTAP_Y + 0.5, KEEPER_X + 0.23, KEEPER_Y)
    keeper_drain = KEEPER_X + 1.53
    kit.via(cell, 1, 2, keeper_drain, KEEPER_Y + 0.15)
    metal1_pad(cell, keeper_drain, KEEPER_Y + 0.15)
    box(cell, kit.METAL[2], out_x - 0.2, KEEPER_Y + 0.15 - LANDING / 2, keeper_drain + LANDING / 2, KEEPER_Y + 0.15 + LANDING / 2)

    # OUTB ACROSS
    pull_end = PULL_X + 0.15
    box(cell, kit.METAL[1], pull_end - 0.08, CROSS_Y, pull_end + 0.08, PMOS_Y + 0.28)
    kit.via(cell, 1, 2, pull_end, CROSS_Y)
    kit.via(cell, 1, 2, keeper_gate, keeper_contact)
    kit.stack(cell, 2, 4, outb_x, CROSS_Y)
    box(cell, kit.METAL[2], outb_x - 0.2, CROSS_Y - 0.15, keeper_gate + LANDING / 2, CROSS_Y + 0.15)
    box(cell, kit.METAL[2], keeper_gate - LANDING / 2, keeper_contact, keeper_gate + LANDING / 2, CROSS_Y)

    kit.pads(cell, ports, labels)
    return cell, ports


if __name__ == "__main__":
    # the file's name picks the cell: build/layout/lshift.gds or build/layout/lshift_pd.gds
    cells = {"lshift": draw, "lshift_pd": draw_pd}
    kit.write(cells[os.path.splitext(os.path.basename(sys.argv[1]))[0]], sys.argv[1])
