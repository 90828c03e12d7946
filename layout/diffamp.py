import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import ota  # noqa: E402

THICK_OXIDE = (44, 0)

# FLOORPLAN
# The capacitor array sits on the left with its switches in a row under it, and
# OTA 2 on the right, raised so that its inn pin lines up with the gap between
# the bottom dummy row and the first active row, where sumd leaves the array.
# The space under the OTA carries vd, vor and voc to the right edge.
RAIL = 2.0
TOP_RAIL = 1.4
PAD = 1.0
TRACK = 0.4  # Metal4 phase tracks
LINE = 0.5  # Metal3 buses and lines
STRAP = 0.6  # Metal4 risers

# capacitor array, 6 x 5 units with the 4 x 3 active ones inside a dummy ring
UNIT = 18.2
GAP = 4.2  # wide enough for a TopMetal1 tab and its TopVia1 beside a dummy (TM1.b)
PITCH = UNIT + GAP
X0 = 2.0
Y0 = 15.5
COLUMNS, ROWS = 6, 5
PLATE_INSET = 0.28  # TopMetal1 of the cmim PCell inside its MIM
BRIDGE = 2.0

# common centroid: C_V (v), C_F (f) and C_T (t) all centre on the middle of the array
PATTERN = ["fvvf",
           "vttv",
           "fvvf"]  # top row first
NETS = {"v": "cvb", "f": "vd", "t": "ctb"}
COLUMN_NETS = {1: ("vd", "cvb"), 2: ("cvb", "ctb"), 3: ("cvb", "ctb"), 4: ("vd", "cvb")}
TRACK_OFFSETS = (4.0, 8.0)  # bottom-plate tracks from the left edge of their column
DROP_OFFSET = 14.5  # sumd drop from the left edge of the last active column

# switch row
SWITCH_Y = 5.0  # NMOS bottoms
SWITCH_GAP = 2.0  # NMOS top to PMOS bottom
CV_X = 6.0
TRIM_X = (100.0, 106.0)
TRIM_JOIN_Y = 3.3
TRIMB_JOIN_Y = 2.6
VS_Y = 8.0

# lines under the bottom dummy row (Metal3)
BUS_Y = {"vdda": 16.5, "cvb": 18.5, "ctb": 20.5, "vd": 22.5, "vor": 24.5, "voc": 26.5}
DUMMY_TIE_Y = 31.5
DUMMY_TIE_COLUMNS = (0, 5)
TIE_OFFSET = 14.0

# channel between the array and the OTA
CHANNEL_X = {"vd": 134.5, "vor": 135.7, "voc": 136.9}
RESET_X = 141.5
RESET_Y = 28.0
VDDA_STRAP_X = 146.0
PD_X = 147.4
IBIAS_X = 149.2
OTA_X = 151.0
OTA_SHIFT = 16.4  # puts inn (19.4 um up the ota cell) in the middle of the gap above the bottom dummy row

# lines under the OTA (Metal3), ending in pads on the right edge
LOW_Y = {"vd": 6.0, "vor": 8.0, "voc": 10.0}
MARGIN = 3.0
OTA_VSS_STRAPS = (10.0, 60.0, 110.0, 155.0)


def box(cell, spec, x1, y1, x2, y2):
    kit.rect(cell, spec, round(x1, 3), round(y1, 3), round(x2, 3), round(y2, 3))


def hline(cell, level, x1, x2, y, width=LINE):
    box(cell, kit.METAL[level], min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vline(cell, level, x, y1, y2, width=TRACK):
    box(cell, kit.METAL[level], x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def top_via(cell, x, y):
    """TopVia1 with its Metal5 landing; the TopMetal1 around it is drawn by the caller."""
    box(cell, kit.VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(cell, kit.METAL[5], x - 0.31, y - 0.31, x + 0.31, y + 0.31)


def grid(column, row):
    return X0 + column * PITCH, Y0 + row * PITCH


class Switch:
    """A transmission gate: NMOS below, PMOS above, drawn with single fingers.

    The left diffusions of both devices are terminal a, the right ones terminal b.
    The NMOS gate is contacted left of the pair and the PMOS gate right of it, or
    left with p_left, each ready for a Metal4 track from the bottom edge. The PMOS
    well has its own ntap.
    """

    def __init__(self, cell, x, y, n_width, p_width, with_pmos=True, p_left=False):
        layout = cell.layout()
        self.x = x
        nmos = kit.pcell(layout, "nmosHV", w=f"{n_width:g}u", l="0.6u", ng="1")
        kit.place(cell, nmos, x, y)
        n_top = y + n_width
        self.n_gate = (round(x - 1.0, 3), round(y - 0.7, 3))
        box(cell, kit.GATPOLY, x + 0.34, y - 0.5, x + 0.94, y)
        box(cell, kit.GATPOLY, x - 1.2, y - 0.9, x + 0.94, y - 0.5)
        self._contact(cell, *self.n_gate)
        self.a = (round(x + 0.15, 3), round(n_top + SWITCH_GAP / 2, 3))
        self.b = (round(x + 1.08, 3), self.a[1])
        top = n_top
        if with_pmos:
            p_bottom = n_top + SWITCH_GAP
            pmos = kit.pcell(layout, "pmosHV", w=f"{p_width:g}u", l="0.5u", ng="1")
            kit.place(cell, pmos, x, p_bottom)
            top = p_bottom + p_width
            gate_x = x - 2.6 if p_left else x + 2.2
            self.p_gate = (round(gate_x, 3), round(top + 0.7, 3))
            box(cell, kit.GATPOLY, x + 0.34, top, x + 0.84, top + 0.5)
            box(cell, kit.GATPOLY, min(gate_x - 0.2, x + 0.34), top + 0.5, max(gate_x + 0.2, x + 0.84), top + 0.9)
            self._contact(cell, *self.p_gate)

            # diffusion joints and the well tie
            box(cell, kit.METAL[1], x + 0.07, n_top, x + 0.23, p_bottom)
            box(cell, kit.METAL[1], x + 0.95, n_top, x + 1.21, p_bottom)
            tap_y = round(p_bottom + p_width / 2 - 0.5, 3)
            kit.place(cell, kit.pcell(layout, "ntap1", w="1u", l="1u"), x + 2.6, tap_y)
            self.tap = (round(x + 3.1, 3), round(tap_y + 0.5, 3))
            kit.via(cell, 1, 2, *self.tap)
            box(cell, kit.NWELL, x - 0.62, p_bottom - 0.62, x + 3.9, top + 0.62)
            for terminal in (self.a, self.b):
                kit.via(cell, 1, 2, *terminal)
        box(cell, THICK_OXIDE, x - 0.3, y - 0.52, x + 1.6, top + 0.62)

    @staticmethod
    def _contact(cell, x, y):
        box(cell, kit.CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(cell, kit.METAL[1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        kit.stack(cell, 1, 4, x, y)


def draw(layout, labels=True):
    cell = layout.create_cell("diffamp")
    amp, amp_ports = ota.draw(layout, labels=False)
    transform = db.DCplxTrans(1.0, 0, False, OTA_X, OTA_SHIFT)
    cell.insert(db.DCellInstArray(amp.cell_index(), transform))
    op = {name: (level, transform * pin) for name, (level, pin) in amp_ports.items()}
    width = OTA_X + amp.dbbox().width() + MARGIN
    height = OTA_SHIFT + amp.dbbox().height()
    sum_y = op["inn"][1].center().y
    ports = {}

    def bottom_pad(name, x):
        ports[name] = (4, db.DBox(x - PAD / 2, 0.0, x + PAD / 2, PAD))

    # SUPPLY RAILS AND SUBSTRATE TIES
    ports["vss"] = (3, db.DBox(0.0, 0.0, width, RAIL))
    ports["vdda"] = (3, db.DBox(0.0, height - TOP_RAIL, width, height))
    kit.place(cell, kit.pcell(layout, "ptap1", w="148u", l="0.78u"), 2.5, 0.6)
    box(cell, kit.METAL[1], 2.5, 0.6, 150.5, 1.38)
    for x in range(6, 150, 8):
        kit.via(cell, 1, 3, x, 0.99, columns=2)
    for offset in OTA_VSS_STRAPS:
        x = OTA_X + offset
        vline(cell, 4, x, 0.6, OTA_SHIFT + 1.2, 1.2)
        kit.via(cell, 3, 4, x, 1.0, columns=2, rows=2)
        kit.via(cell, 3, 4, x, OTA_SHIFT + 0.8, columns=2, rows=2)

    # CAPACITOR ARRAY
    mim = kit.pcell(layout, "cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u")
    for column in range(COLUMNS):
        for row in range(ROWS):
            kit.place(cell, mim, *grid(column, row))
    active = {}
    for line, letters in enumerate(PATTERN):
        for index, letter in enumerate(letters):
            active[(index + 1, ROWS - 2 - line)] = NETS[letter]

    # top plates on sumd, a TopMetal1 bridge across every gap between active units
    for (column, row) in active:
        x, y = grid(column, row)
        if (column + 1, row) in active:
            middle = y + UNIT / 2
            box(cell, kit.METAL[6], x + UNIT - 1.0, middle - BRIDGE / 2, x + PITCH + 1.0, middle + BRIDGE / 2)
        if (column, row + 1) in active:
            middle = x + UNIT / 2
            box(cell, kit.METAL[6], middle - BRIDGE / 2, y + UNIT - 1.0, middle + BRIDGE / 2, y + PITCH + 1.0)

    # DUMMY RING
    # Each gap between ring neighbours gets a Metal5 and a TopMetal1 bridge with
    # a TopVia1, so every dummy has both plates on vss.
    ring = [(column, 0) for column in range(COLUMNS)]
    ring += [(COLUMNS - 1, row) for row in range(1, ROWS)]
    ring += [(column, ROWS - 1) for column in range(COLUMNS - 2, -1, -1)]
    ring += [(0, row) for row in range(ROWS - 2, 0, -1)]
    for index, (column, row) in enumerate(ring):
        following = ring[(index + 1) % len(ring)]
        ax, ay = grid(column, row)
        bx, by = grid(*following)
        if row == following[1]:
            x1, x2 = min(ax, bx) + UNIT, max(ax, bx)
            middle = ay + UNIT / 2
            box(cell, kit.METAL[5], x1, middle - 1.0, x2, middle + 1.0)
            box(cell, kit.METAL[6], x1 - PLATE_INSET - 0.5, middle - 1.0, x2 + PLATE_INSET + 0.5, middle + 1.0)
            top_via(cell, (x1 + x2) / 2, middle)
        else:
            y1, y2 = min(ay, by) + UNIT, max(ay, by)
            middle = ax + UNIT / 2
            box(cell, kit.METAL[5], middle - 1.0, y1, middle + 1.0, y2)
            box(cell, kit.METAL[6], middle - 1.0, y1 - PLATE_INSET - 0.5, middle + 1.0, y2 + PLATE_INSET + 0.5)
            top_via(cell, middle, (y1 + y2) / 2)

    # ring to the vss rail on Metal2, outside the switch row
    for column in DUMMY_TIE_COLUMNS:
        x = grid(column, 0)[0] + TIE_OFFSET
        kit.stack(cell, 2, 5, x, DUMMY_TIE_Y, columns=2, rows=2)
        vline(cell, 2, x, 1.0, DUMMY_TIE_Y, 0.6)
        kit.via(cell, 2, 3, x, 1.0, columns=2)

    # BOTTOM PLATES
    # A Metal4 track per net and column runs down under the bottom dummies to its bus.
    for column, nets in COLUMN_NETS.items():
        for net, offset in zip(nets, TRACK_OFFSETS):
            x = grid(column, 0)[0] + offset
            rows = [row for (c, row), name in active.items() if c == column and name == net]
            top = grid(column, max(rows))[1] + UNIT / 2
            vline(cell, 4, x, BUS_Y[net] - LINE / 2, top + 0.4, STRAP)
            kit.via(cell, 3, 4, x, BUS_Y[net], columns=2)
            for row in rows:
                kit.via(cell, 4, 5, x, grid(column, row)[1] + UNIT / 2, columns=2, rows=2)

    # SUMD
    # It drops in the gap under the last active column and runs on Metal2 to inn,
    # with vss Metal1 under it, vss Metal2 strips beside it and vss Metal3 over it.
    drop_x = grid(4, 0)[0] + DROP_OFFSET
    plate_bottom = grid(4, 1)[1] + PLATE_INSET
    box(cell, kit.METAL[6], drop_x - 1.0, sum_y - 0.63, drop_x + 1.0, plate_bottom + 0.5)
    top_via(cell, drop_x, sum_y)
    kit.stack(cell, 2, 5, drop_x, sum_y)
    inn = op["inn"][1]
    hline(cell, 2, drop_x, inn.left + 0.6, sum_y, 0.4)
    shield_end = inn.left - 0.5
    box(cell, kit.METAL[1], drop_x - 0.8, sum_y - 1.0, shield_end, sum_y + 1.0)
    box(cell, kit.METAL[3], drop_x + 0.8, sum_y - 1.0, shield_end, sum_y + 1.0)
    reset_stub = RESET_X + 1.08
    strips = [(sum_y + 0.8, drop_x + 0.9, shield_end),
              (sum_y - 0.8, drop_x + 0.9, reset_stub - 0.6),
              (sum_y - 0.8, reset_stub + 0.6, shield_end)]
    for y, x1, x2 in strips:
        hline(cell, 2, x1, x2, y, 0.3)
        x = x1 + 0.3
        while x < x2 - 0.3:
            kit.via(cell, 1, 3, round(x, 2), y)
            x += 4.0
    tie_x = grid(5, 0)[0] + UNIT / 2 - 0.6
    kit.stack(cell, 3, 5, tie_x, sum_y)

    # SWITCH ROW
    cv = Switch(cell, CV_X, SWITCH_Y, 2, 6)  # the PMOS carries vs near 2 V, where the NMOS is weak
    trims = [Switch(cell, x, SWITCH_Y, 1, 2) for x in TRIM_X]  # vor to ctb, then voc to ctb
    # The reset PMOS gate is contacted on the left, away from the sumd riser on the right.
    reset = Switch(cell, RESET_X, RESET_Y, 1, 1, p_left=True)  # minimum size, for least injection onto sumd
    clamp = Switch(cell, PD_X + 1.0, SWITCH_Y, 1, 0, with_pmos=False)  # pulls vd to vss in power down only

    # phase tracks from the bottom pads
    tracks = [("smp", cv.n_gate, 0.0), ("smpb", cv.p_gate, 0.0),
              ("trimb", trims[0].n_gate, 0.0), ("trim", trims[0].p_gate, 0.0),
              ("trim", trims[1].n_gate, TRIM_JOIN_Y), ("trimb", trims[1].p_gate, TRIMB_JOIN_Y),
              ("rstf", reset.n_gate, 0.0), ("rstfb", reset.p_gate, 0.0)]
    for name, (x, y), start in tracks:
        vline(cell, 4, x, start, y)
        if start == 0.0:
            bottom_pad(name, x)
    for (x1, _), (x2, _), y in ((trims[0].p_gate, trims[1].n_gate, TRIM_JOIN_Y),
                                (trims[0].n_gate, trims[1].p_gate, TRIMB_JOIN_Y)):
        hline(cell, 3, x1, x2, y, 0.3)
        kit.via(cell, 3, 4, x1, y)
        kit.via(cell, 3, 4, x2, y)

    # terminals up to the buses
    def riser(terminal, net):
        x, y = terminal
        vline(cell, 2, x, y, BUS_Y[net] + 0.15, 0.3)
        kit.via(cell, 2, 3, x, BUS_Y[net])

    riser(cv.b, "cvb")
    riser(cv.tap, "vdda")
    for gate, source in zip(trims, ("vor", "voc")):
        riser(gate.a, source)
        riser(gate.b, "ctb")
        riser(gate.tap, "vdda")

    # vs from the left edge
    kit.stack(cell, 1, 4, *cv.a)
    hline(cell, 4, 0.0, cv.a[0], VS_Y, 0.6)
    ports["vs"] = (4, db.DBox(0.0, VS_Y - PAD / 2, PAD, VS_Y + PAD / 2))

    # buses
    bus_ends = {
        "vdda": (cv.tap[0], VDDA_STRAP_X),
        "cvb": (cv.b[0], grid(4, 0)[0] + TRACK_OFFSETS[1]),
        "ctb": (grid(2, 0)[0] + TRACK_OFFSETS[1], trims[1].b[0]),
        "vd": (grid(1, 0)[0] + TRACK_OFFSETS[0], CHANNEL_X["vd"]),
        "vor": (trims[0].a[0], CHANNEL_X["vor"]),
        "voc": (trims[1].a[0], CHANNEL_X["voc"]),
    }
    for net, (x1, x2) in bus_ends.items():
        hline(cell, 3, x1 - 0.15, x2 + 0.15, BUS_Y[net])

    # RESET SWITCH AND CLAMP
    # The reset switch sits just under the sumd run, so its sumd side is a short riser.
    x, y = reset.b
    vline(cell, 2, x, y, sum_y, 0.3)
    x, y = reset.a
    hline(cell, 2, CHANNEL_X["vd"], x, y, 0.3)
    kit.stack(cell, 2, 4, CHANNEL_X["vd"], y)
    x, y = reset.tap
    hline(cell, 2, x, VDDA_STRAP_X, y, 0.3)
    kit.stack(cell, 2, 4, VDDA_STRAP_X, y)

    drain_x = clamp.x + 1.13
    kit.stack(cell, 1, 3, drain_x, LOW_Y["vd"])
    box(cell, kit.METAL[1], clamp.x + 0.07, 1.0, clamp.x + 0.23, SWITCH_Y)

    # CHANNEL
    for net, x in CHANNEL_X.items():
        top = BUS_Y[net]
        if net == "vd":
            top = reset.a[1]
        elif net == "vor":
            top = op["inp"][1].center().y
        vline(cell, 4, x, LOW_Y[net] - 0.3, top + 0.3, STRAP)
        kit.via(cell, 3, 4, x, LOW_Y[net])
        kit.via(cell, 3, 4, x, BUS_Y[net])
    inp = op["inp"][1]
    kit.via(cell, 3, 4, CHANNEL_X["vor"], inp.center().y)
    hline(cell, 3, CHANNEL_X["vor"], inp.center().x, inp.center().y, 0.4)

    vline(cell, 4, VDDA_STRAP_X, BUS_Y["vdda"] - 0.3, height - 0.2, STRAP)
    kit.via(cell, 3, 4, VDDA_STRAP_X, BUS_Y["vdda"])
    kit.via(cell, 3, 4, VDDA_STRAP_X, height - TOP_RAIL / 2, rows=2)

    for name, x in (("pd", PD_X), ("ibias", IBIAS_X)):
        pin = op[name][1]
        vline(cell, 4, x, 0.0, pin.center().y + 0.2)
        kit.via(cell, 3, 4, x, pin.center().y)
        hline(cell, 3, x, pin.center().x, pin.center().y, 0.4)
        bottom_pad(name, x)

    # UNDER THE OTA
    riser_x = width - 2.0
    for net, y in LOW_Y.items():
        end = riser_x if net == "vd" else width - PAD / 2
        hline(cell, 3, CHANNEL_X[net] - 0.3, end, y)
        if net != "vd":
            kit.via(cell, 3, 4, width - PAD / 2, y)
            ports[net] = (4, db.DBox(width - PAD, y - PAD / 2, width, y + PAD / 2))
    out = op["out"][1]
    out_y = out.center().y
    hline(cell, 3, out.center().x, riser_x, out_y, 0.6)
    vline(cell, 4, riser_x, LOW_Y["vd"] - 0.3, out_y + 0.5, STRAP)
    kit.via(cell, 3, 4, riser_x, LOW_Y["vd"])
    kit.via(cell, 3, 4, riser_x, out_y, rows=2)
    box(cell, kit.METAL[4], riser_x, out_y - PAD / 2, width, out_y + PAD / 2)
    ports["vd"] = (4, db.DBox(width - PAD, out_y - PAD / 2, width, out_y + PAD / 2))

    # PORT PADS
    kit.pads(cell, ports, labels)
    return cell, ports


if __name__ == "__main__":
    kit.write(draw, sys.argv[1])
