import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

THICK_OXIDE = (44, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)

# FLOORPLAN
# The resistor column stands at the left edge. The NMOS row, three PMOS rows and the Rf
# band fill the rest, and the two Cf plates lie over all of it on Metal5 and TopMetal1.
HEIGHT = 35.2
WIDTH = 105.0
RAIL = 2.0  # vss rail
TOP_RAIL = 1.4  # vdda rail
COLUMN_X = 1.5  # first dummy segment of the resistor column
RES_Y = 3.0  # bottom of the column's segments
SEGMENT = 1.18  # rppd pitch inside a PCell, 1 um of poly and the PCell's 0.18 um space
# Between PCells the poly gap is 0.4 um, where the salicide blocks just meet. The last segment of
# a bent PCell starts 20 nm low, and its salicide block must keep 0.2 um from the next head (Sal.d).
BETWEEN = 1.4
ROW_X = 22.0  # left edge of every transistor row and of the Rf band
Y_PTAP = 0.6
Y_NMOS = 3.0
Y_SMALL_TOP = 4.0  # top of the small NMOS, aligned so that they can share gate bars
Y_ROW_A = 13.0  # PMOS rows a and c have their gate bars below, b above
Y_NTAP_A = 15.0
Y_ROW_B = 16.9
Y_ROW_C = 20.1
Y_NTAP_B = 22.1
Y_RF = 24.2  # bottom of the Rf band's lower dummy
NTAP_X = ROW_X - 2.1
NMOS_GAP = 0.7
PMOS_GAP = 0.62

# NMOS CORE BUSES (Metal2)
Y_NQ = 3.5
Y_NR = 4.3
Y_VP = 5.1
Y_VQ = 5.9
Y_COLUMN_NQ = 2.1  # joins the two nq heads under the column

# CHANNEL LINES BETWEEN THE NMOS ROW AND ROW A (Metal2)
LINES = {"vn": 8.2, "vp": 8.8, "vq": 9.4, "x": 10.0, "y": 10.6, "pdb": 11.2, "pd": 11.8}
Y_VPF = 19.0  # between rows b and c

LINE = 0.3
TRACK = 0.3  # Metal3 and Metal4 risers
PAD = 1.0
X_VDDA_LEFT = NTAP_X + 0.3
X_VPF = ROW_X - 1.0
X_PD = 75.0  # clear of every Metal3 riser that crosses the pd line

# CF PLATES
# Two plates of half the schematic's area, side by side, with the vpf island between them.
PLATE_W = 44.7
PLATE_L = 22.35
PLATE_GAP = 3.0  # Metal5 to Metal5


class Device:
    """A placed MOS PCell: its strips (Metal1 centres), gates and Activ box in the parent's um."""

    def __init__(self, parent, kind, w, l, ng, x, y, gate_side):
        layout = parent.layout()
        child = kit.pcell(layout, kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        kit.place(parent, child, x, y)
        metal = sorted(s.dbbox() for s in child.shapes(kit.layer(layout, kit.METAL[1])).each())
        poly = sorted(s.dbbox() for s in child.shapes(kit.layer(layout, kit.GATPOLY)).each())
        self.cell = parent
        self.strips = [round(x + (b.left + b.right) / 2, 3) for b in metal]
        self.gates = [(round(x + b.left, 3), round(x + b.right, 3)) for b in poly]
        self.bottom = y
        self.top = round(y + w / ng, 3)
        self.left = x
        self.right = round(self.strips[-1] + 0.15, 3)
        self.side = gate_side
        self.strap = None

    def extend(self, index, y):
        """Runs a strip's Metal1 on from the Activ edge to y."""
        x = self.strips[index]
        edge = self.top if y > self.top else self.bottom
        kit.rect(self.cell, kit.METAL[1], x - 0.08, edge, x + 0.08, y)

    def middle(self):
        return round((self.bottom + self.top) / 2, 3)

    def gate_middle(self, index=None):
        if index is None:
            index = len(self.gates) // 2
        return round(sum(self.gates[index]) / 2, 3)


def gate_bar(devices, strap_from=None, strap_to=None):
    """Poly bar over every gate of devices, one contact a gate, and a Metal1 strap along it."""
    first = devices[0]
    cell = first.cell
    gates = [gate for device in devices for gate in device.gates]
    if first.side == "top":
        edge = max(device.top for device in devices)
        bar, contact = (edge + 0.18, edge + 0.62), edge + 0.40
    else:
        edge = min(device.bottom for device in devices)
        bar, contact = (edge - 0.62, edge - 0.18), edge - 0.40
    left, right = gates[0][0], gates[-1][1]
    kit.rect(cell, kit.GATPOLY, left, bar[0], right, bar[1])
    for gate_left, gate_right in gates:
        middle = (gate_left + gate_right) / 2
        kit.rect(cell, kit.CONT, middle - 0.08, contact - 0.08, middle + 0.08, contact + 0.08)
    x1 = left if strap_from is None else strap_from
    x2 = right if strap_to is None else strap_to
    kit.rect(cell, kit.METAL[1], x1, contact - 0.18, x2, contact + 0.18)
    for device in devices:
        device.strap = round(contact, 3)
    return round(contact, 3)


def hline(cell, level, x1, x2, y, width=LINE):
    kit.rect(cell, kit.METAL[level], min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vline(cell, level, x, y1, y2, width=TRACK):
    kit.rect(cell, kit.METAL[level], x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def riser(cell, x, pin_y, line_y, bottom=1):
    """Metal3 from a Metal1 pin (or a Metal2 bus, bottom=2) to a Metal2 line."""
    if bottom == 1:
        kit.stack(cell, 1, 3, x, pin_y)
    else:
        kit.via(cell, 2, 3, x, pin_y)
    kit.via(cell, 2, 3, x, line_y)
    vline(cell, 3, x, pin_y, line_y)


def dummy(device, tie_y):
    """Gate, source and drain on one net, so that LVS drops the device."""
    strap_y = gate_bar([device], strap_from=device.strips[0] - 0.08, strap_to=device.strips[-1] + 0.08)
    for index in range(len(device.strips)):
        device.extend(index, strap_y)
        device.extend(index, tie_y)


def row(cell, kind, plan, x, y, side, gap):
    """Places (name, w, l, ng) devices left to right from x, and returns them by name."""
    devices = {}
    for name, w, l, ng in plan:
        device = Device(cell, kind, w, l, ng, x, y, side)
        devices[name] = device
        x = round(device.right + gap, 3)
    return devices


def heads(cell, instance):
    """The Metal1 heads of a placed resistor, as boxes in the parent's um."""
    layout = cell.layout()
    child = layout.cell(instance.cell_index)
    shapes = child.shapes(kit.layer(layout, kit.METAL[1])).each()
    return sorted((s.dbbox().transformed(instance.dcplx_trans) for s in shapes), key=lambda b: (b.left, b.bottom))


def cover(cell, instances):
    """One pSD and one EXTBlock over a resistor group, which closes the gaps between its PCells."""
    box = db.DBox()
    for instance in instances:
        box += instance.dbbox()
    for spec in (PSD, EXTBLOCK):
        kit.rect(cell, spec, box.left, box.bottom, box.right, box.top)


def centre(box):
    return round(box.center().x, 3), round(box.center().y, 3)


def oxide(cell, devices, pmos=False):
    """Thick oxide and, for PMOS, pSD over a row's devices."""
    left = min(device.left for device in devices)
    right = max(device.right for device in devices)
    bottom = min(device.bottom for device in devices)
    top = max(device.top for device in devices)
    margin = 0.62 if pmos else 0.52
    kit.rect(cell, THICK_OXIDE, left - margin, bottom - margin, right + margin, top + margin)
    if pmos:
        kit.rect(cell, PSD, left - 0.18, bottom - 0.4, right + 0.18, top + 0.4)


def draw(layout, labels=True):
    cell = layout.create_cell("bias")
    ports = {}
    lines = {name: [] for name in LINES}  # x of every landing on each channel line
    tap_y = Y_PTAP + 0.7

    # RESISTOR COLUMN
    # D R3a R1 R3b D, every b = 3 resistor with both heads at the bottom. The dummies run 2 um past
    # the bends, so that their top heads clear the bends' salicide block. Each is shorted along its
    # length and tied to vdda at the top, because a dummy with every terminal on vss stalls Magic's
    # ext2spice.
    column = {}  # head centres by segment index
    group = []
    x = COLUMN_X + BETWEEN
    for index in (1, 5, 9):
        instance = kit.place(cell, kit.pcell(layout, "rppd", w="1u", l="29.5u", b="3"), round(x, 3), RES_Y)
        group.append(instance)
        first, last = heads(cell, instance)
        column[index], column[index + 3] = centre(first), centre(last)
        x += 3 * SEGMENT + BETWEEN
    right_dummy = round(x, 3)
    for x in (COLUMN_X, right_dummy):
        instance = kit.place(cell, kit.pcell(layout, "rppd", w="1u", l="31.5u", b="0"), x, RES_Y)
        group.append(instance)
        bottom, top = sorted(heads(cell, instance), key=lambda b: b.bottom)
        x_head, y_top = centre(top)
        vline(cell, 1, x_head, bottom.center().y, y_top)
        kit.stack(cell, 1, 3, x_head, y_top)
    cover(cell, group)
    for index in (1, 8, 12):  # vss
        x, y = column[index]
        vline(cell, 1, x, y, tap_y)
    for index in (4, 9):  # nq
        x, y = column[index]
        vline(cell, 1, x, y, Y_COLUMN_NQ)
        kit.via(cell, 1, 2, x, Y_COLUMN_NQ)
    x_nr, y_nr = column[5]
    kit.via(cell, 1, 2, x_nr, y_nr)
    vline(cell, 2, x_nr, y_nr, Y_NR, width=LINE)
    x_jog = ROW_X - 1.1
    hline(cell, 2, column[4][0], x_jog, Y_COLUMN_NQ)
    vline(cell, 2, x_jog, Y_COLUMN_NQ, Y_NQ, width=LINE)

    # NMOS CORE, COMMON CENTROID
    # Mn3 (C), Mn2 (A) and Mn1 (B) in 4u/1.5u units as C C A B A C C, then Mnx, between dummies.
    plan = [("D1", 4, 1.5, 1), ("C1", 8, 1.5, 2), ("C2", 8, 1.5, 2), ("A1", 8, 1.5, 2), ("B", 4, 1.5, 1),
            ("A2", 8, 1.5, 2), ("C3", 8, 1.5, 2), ("C4", 8, 1.5, 2), ("X", 4, 1.5, 1), ("D2", 4, 1.5, 1)]
    core = row(cell, "nmosHV", plan, ROW_X, Y_NMOS, "top", NMOS_GAP)
    for name in ("D1", "D2"):
        dummy(core[name], tap_y)
    gate_bar([core[name] for name in ("C1", "C2", "A1", "B", "A2", "C3", "C4", "X")])
    for name in ("C1", "C2", "C3", "C4"):
        device = core[name]
        kit.via(cell, 1, 2, device.strips[0], Y_NQ)
        kit.via(cell, 1, 2, device.strips[2], Y_NQ)
        kit.via(cell, 1, 2, device.strips[1], Y_VQ)
    for name in ("A1", "A2"):
        device = core[name]
        kit.via(cell, 1, 2, device.strips[0], Y_NR)
        kit.via(cell, 1, 2, device.strips[2], Y_NR)
        kit.via(cell, 1, 2, device.strips[1], Y_VP)
    hline(cell, 2, x_jog - LINE / 2, core["C4"].strips[2] + 0.15, Y_NQ)
    hline(cell, 2, x_nr - LINE / 2, core["A2"].strips[2] + 0.15, Y_NR)
    hline(cell, 2, core["A1"].strips[1] - 0.15, core["A2"].strips[1] + 0.15, Y_VP)
    hline(cell, 2, core["C1"].strips[1] - 0.15, core["C4"].strips[1] + 0.15, Y_VQ)
    mn1 = core["B"]
    mn1.extend(0, tap_y)
    mn1.extend(1, LINES["vn"])
    kit.via(cell, 1, 2, mn1.strips[1], LINES["vn"])
    lines["vn"].append(mn1.strips[1])
    x_vp_core = core["A1"].strips[1]
    riser(cell, x_vp_core, Y_VP, LINES["vp"], bottom=2)
    lines["vp"].append(x_vp_core)
    x_vq_core = core["C2"].strips[1]
    riser(cell, x_vq_core, Y_VQ, LINES["vq"], bottom=2)
    lines["vq"].append(x_vq_core)
    mnx = core["X"]
    mnx.extend(0, tap_y)
    riser(cell, mnx.strips[1], Y_NMOS + 2.0, LINES["x"])
    lines["x"].append(mnx.strips[1])

    # START-UP AND POWER-DOWN NMOS
    # Tops aligned, so that Mpdn, Mpdbn and Mpdy share the pd bar and Ms and Mny the x bar.
    small = {}
    x = round(core["D2"].right + 1.6, 3)
    for name, w, l, gap in (("Mpdn", 1, 0.6, 1.0), ("Mpdbn", 0.5, 0.6, 1.0), ("Mpdy", 1, 0.6, 1.6),
                            ("Msw", 1, 0.6, 1.0), ("Ms", 1, 1, 1.0), ("Mny", 0.3, 10, 1.0)):
        small[name] = Device(cell, "nmosHV", w, l, 1, x, round(Y_SMALL_TOP - w, 3), "top")
        x = round(small[name].right + gap, 3)
    pd_strap = gate_bar([small["Mpdn"], small["Mpdbn"], small["Mpdy"]])
    gate_bar([small["Msw"]])
    x_strap = gate_bar([small["Ms"], small["Mny"]])
    for name in ("Mpdn", "Mpdbn", "Mpdy", "Msw", "Mny"):
        small[name].extend(0, tap_y)
    hline(cell, 1, small["Msw"].strips[1] - 0.08, small["Ms"].strips[0] + 0.08, Y_SMALL_TOP - 0.5)  # sd
    small["Mny"].extend(1, Y_SMALL_TOP - 0.6)  # room for the via landing on its 0.3 um strip
    for name, net in (("Mpdn", "vn"), ("Mpdbn", "pdb"), ("Mpdy", "y"), ("Ms", "vp"), ("Mny", "y")):
        device = small[name]
        riser(cell, device.strips[1], device.middle(), LINES[net])
        lines[net].append(device.strips[1])
    x_pd = round((small["Mpdn"].strips[1] + small["Mpdbn"].strips[0]) / 2, 3)
    riser(cell, x_pd, pd_strap, LINES["pd"])
    lines["pd"].append(x_pd)
    x_pdb = small["Msw"].gate_middle()
    riser(cell, x_pdb, small["Msw"].strap, LINES["pdb"])
    lines["pdb"].append(x_pdb)
    x_x = small["Mny"].gate_middle()
    riser(cell, x_x, x_strap, LINES["x"])
    lines["x"].append(x_x)
    oxide(cell, list(core.values()) + list(small.values()))

    # VSS RAIL AND SUBSTRATE TIE
    kit.place(cell, kit.pcell(layout, "ptap1", w=f"{WIDTH - 2.0:.2f}u", l="0.78u"), 1.0, Y_PTAP)
    kit.rect(cell, kit.METAL[1], 1.0, Y_PTAP, WIDTH - 1.0, Y_PTAP + 0.78)
    for x in range(4, int(WIDTH) - 2, 6):
        kit.via(cell, 1, 3, x, Y_PTAP + 0.39, columns=2)
    ports["vss"] = (3, db.DBox(0.0, 0.0, WIDTH, RAIL))

    # PMOS ROW A: Mp1 AND Mp2, THEN START-UP AND POWER-DOWN PMOS
    ntap_a = Y_NTAP_A + 0.5
    plan = [("D1", 1, 4, 1), ("Mp1", 5, 4, 5), ("Mp2", 5, 4, 5), ("D2", 1, 4, 1)]
    row_a = row(cell, "pmosHV", plan, ROW_X, Y_ROW_A, "bottom", PMOS_GAP)
    x = round(row_a["D2"].right + 1.4, 3)
    for name, w, l, gap in (("Mpy", 1, 4, 2.4), ("Mpdp", 1, 0.5, 1.0), ("Mpdq", 1, 0.5, 1.4), ("Mpdbp", 0.5, 0.5, 1.0)):
        row_a[name] = Device(cell, "pmosHV", w, l, 1, x, Y_ROW_A, "bottom")
        x = round(row_a[name].right + gap, 3)
    for name in ("D1", "D2"):
        dummy(row_a[name], ntap_a)
    mp1, mp2 = row_a["Mp1"], row_a["Mp2"]
    vp_strap = gate_bar([mp1, mp2], strap_to=mp2.strips[-1] + 0.08)
    for index in range(len(mp1.strips)):
        if index % 2:
            kit.via(cell, 1, 2, mp1.strips[index], mp1.middle())
            mp2.extend(index, vp_strap)
        else:
            mp1.extend(index, ntap_a)
            mp2.extend(index, ntap_a)
    hline(cell, 2, mp1.strips[1] - 0.15, mp1.strips[-1] + 0.15, mp1.middle())
    x_vn = mp1.strips[3]
    riser(cell, x_vn, mp1.middle(), LINES["vn"], bottom=2)
    lines["vn"].append(x_vn)
    x_vp = mp2.gate_middle(2)
    riser(cell, x_vp, vp_strap, LINES["vp"])
    lines["vp"].append(x_vp)
    gate_bar([row_a["Mpy"]])
    pdb_strap = gate_bar([row_a["Mpdp"], row_a["Mpdq"]])
    gate_bar([row_a["Mpdbp"]])
    for name in ("Mpy", "Mpdp", "Mpdq", "Mpdbp"):
        row_a[name].extend(0, ntap_a)
    for name, net in (("Mpy", "y"), ("Mpdp", "vp"), ("Mpdq", "vq"), ("Mpdbp", "pdb")):
        device = row_a[name]
        riser(cell, device.strips[1], device.middle(), LINES[net])
        lines[net].append(device.strips[1])
    x_mpy = row_a["Mpy"].gate_middle()
    riser(cell, x_mpy, row_a["Mpy"].strap, LINES["vp"])
    lines["vp"].append(x_mpy)
    x_pdb = round((row_a["Mpdp"].strips[1] + row_a["Mpdq"].strips[0]) / 2, 3)
    riser(cell, x_pdb, pdb_strap, LINES["pdb"])
    lines["pdb"].append(x_pdb)
    x_pd = round(row_a["Mpdbp"].gate_middle() - 0.3, 3)  # clear of the drain's riser
    riser(cell, x_pd, row_a["Mpdbp"].strap, LINES["pd"])
    lines["pd"].append(x_pd)
    oxide(cell, list(row_a.values()), pmos=True)

    # PMOS ROW B: Mp3 AND Mo2
    plan = [("D1", 1, 4, 1), ("Mp3", 10, 4, 10), ("Mo2", 6, 4, 6), ("D2", 1, 4, 1)]
    row_b = row(cell, "pmosHV", plan, ROW_X, Y_ROW_B, "top", PMOS_GAP)
    for name in ("D1", "D2"):
        dummy(row_b[name], ntap_a)
    mp3, mo2 = row_b["Mp3"], row_b["Mo2"]
    vq_strap = gate_bar([mp3])
    vpf_strap_b = gate_bar([mo2])
    for index in range(len(mp3.strips)):
        if index % 2:
            mp3.extend(index, vq_strap)
        else:
            mp3.extend(index, ntap_a)
    for index in range(len(mo2.strips)):
        if index % 2:
            kit.via(cell, 1, 2, mo2.strips[index], mo2.middle())
        else:
            mo2.extend(index, ntap_a)
    x_ibn2 = mo2.strips[-2] + 1.0  # between two strips, clear of the via landings
    hline(cell, 2, mo2.strips[1] - 0.15, x_ibn2 + 0.2, mo2.middle())
    x_vpf_b = mo2.gate_middle(1)
    vline(cell, 1, x_vpf_b, vpf_strap_b, Y_VPF, width=0.3)
    kit.via(cell, 1, 2, x_vpf_b, Y_VPF)
    oxide(cell, list(row_b.values()), pmos=True)

    # PMOS ROW C: Mo1, THEN Mux
    ntap_b = Y_NTAP_B + 0.5
    plan = [("D1", 1, 4, 1), ("Mo1", 10, 4, 10), ("D2", 1, 4, 1)]
    row_c = row(cell, "pmosHV", plan, ROW_X, Y_ROW_C, "bottom", PMOS_GAP)
    row_c["Mux"] = Device(cell, "pmosHV", 0.3, 20, 1, round(row_c["D2"].right + 1.4, 3), Y_ROW_C, "bottom")
    for name in ("D1", "D2"):
        dummy(row_c[name], ntap_b)
    mo1, mux = row_c["Mo1"], row_c["Mux"]
    vpf_strap_c = gate_bar([mo1])
    for index in range(len(mo1.strips)):
        if index % 2:
            kit.via(cell, 1, 2, mo1.strips[index], mo1.middle())
        else:
            mo1.extend(index, ntap_b)
    hline(cell, 2, mo1.strips[1] - 0.15, mo1.strips[-2] + 0.15, mo1.middle())
    x_ibn1 = mo1.strips[-4]
    x_vpf_c = mo1.gate_middle(1)
    vline(cell, 1, x_vpf_c, vpf_strap_c, Y_VPF, width=0.3)
    kit.via(cell, 1, 2, x_vpf_c, Y_VPF)
    y_strap = gate_bar([mux])
    mux.extend(0, ntap_b)
    mux.extend(1, Y_ROW_C + 0.6)
    x_mux_gate = mux.gate_middle() + 5.0  # past the risers of row a's last devices
    riser(cell, x_mux_gate, y_strap, LINES["y"])
    lines["y"].append(x_mux_gate)
    riser(cell, mux.strips[1], mux.middle(), LINES["x"])
    lines["x"].append(mux.strips[1])
    oxide(cell, list(row_c.values()), pmos=True)

    # NWELL TIES AND VDDA
    tie_width = WIDTH - 0.6 - NTAP_X
    for y in (Y_NTAP_A, Y_NTAP_B):
        kit.place(cell, kit.pcell(layout, "ntap1", w=f"{tie_width:.2f}u", l="1u"), NTAP_X, y)
        kit.rect(cell, kit.METAL[1], NTAP_X, y, NTAP_X + tie_width, y + 1.0)
    kit.rect(cell, kit.NWELL, NTAP_X - 0.24, Y_ROW_A - 0.62, NTAP_X + tie_width + 0.24, Y_NTAP_B + 1.24)
    x_vdda_right = WIDTH - 1.0
    for x in (X_VDDA_LEFT, x_vdda_right):
        for y in (ntap_a, ntap_b):
            kit.stack(cell, 1, 3, x, y)
        vline(cell, 3, x, ntap_a, HEIGHT - 0.5, width=0.4)
    ports["vdda"] = (3, db.DBox(0.0, HEIGHT - TOP_RAIL, WIDTH, HEIGHT))

    # RF BAND
    # Rf's six 56.6 um segments lie along the band between two dummies tied to vdda, heads at the
    # left. The dummies are 2 um longer, so that their right heads clear Rf's bends.
    rf_y = round(Y_RF + BETWEEN + 5 * SEGMENT + 1.0, 3)
    rf = kit.place(cell, kit.pcell(layout, "rppd", w="1u", l="56.6u", b="5"), ROW_X, rf_y, rotation=270)
    vpf_head, vq_head = sorted(heads(cell, rf), key=lambda b: -b.bottom)
    group = [rf]
    for y in (Y_RF + 1.0, round(rf_y + BETWEEN, 3)):
        instance = kit.place(cell, kit.pcell(layout, "rppd", w="1u", l="58.6u", b="0"), ROW_X, y, rotation=270)
        group.append(instance)
        for head in heads(cell, instance):
            x, y_head = centre(head)
            if y_head > Y_RF + 2.0:
                kit.stack(cell, 1, 3, x, y_head)
                vline(cell, 3, x, y_head, HEIGHT - 0.5)
            else:
                vline(cell, 1, x, y_head, ntap_b)

    cover(cell, group)

    # VQ AND VPF
    x_vq, y_vq = centre(vq_head)
    kit.stack(cell, 1, 3, x_vq, y_vq)
    vline(cell, 3, x_vq, LINES["vq"], y_vq)
    kit.via(cell, 2, 3, x_vq, LINES["vq"])
    lines["vq"].append(x_vq)
    kit.via(cell, 2, 3, x_vq, vq_strap)
    hline(cell, 2, x_vq, mp3.gate_middle(0), vq_strap)
    kit.via(cell, 1, 2, mp3.gate_middle(0), vq_strap)
    x_head, y_vpf = centre(vpf_head)
    hline(cell, 1, x_head, X_VPF - 0.15, y_vpf)
    kit.stack(cell, 1, 3, X_VPF, y_vpf)
    vline(cell, 3, X_VPF, Y_VPF, y_vpf)
    kit.via(cell, 2, 3, X_VPF, Y_VPF)

    # CHANNEL LINES
    lines["pd"].append(X_PD)
    for name, xs in lines.items():
        hline(cell, 2, min(xs) - 0.15, max(xs) + 0.15, LINES[name])

    # CF PLATES
    # The bottom plates (Metal5) are vdda and reach over the rail. A TopMetal1 bridge joins the top
    # plates (vpf) and takes vpf down at the island between them.
    plate = kit.pcell(layout, "cmim", w=f"{PLATE_W}u", l=f"{PLATE_L}u")
    span = 2 * (PLATE_W + 1.2) + PLATE_GAP
    plate_x = round((WIDTH - span) / 2 + 0.6, 3)
    plate_y = round(HEIGHT - 0.8 - PLATE_L, 3)
    second_x = round(plate_x + PLATE_W + 1.2 + PLATE_GAP, 3)
    for x in (plate_x, second_x):
        kit.place(cell, plate, x, plate_y)
        kit.rect(cell, kit.METAL[5], x - 0.6, plate_y - 0.6, x + PLATE_W + 0.6, HEIGHT - 0.2)
    x_island = round(plate_x + PLATE_W + 0.6 + PLATE_GAP / 2, 3)
    hline(cell, 2, X_VPF, max(x_vpf_b, x_vpf_c, x_island), Y_VPF)
    kit.stack(cell, 2, 5, x_island, Y_VPF)
    kit.rect(cell, kit.METAL[5], x_island - 0.6, Y_VPF - 0.6, x_island + 0.6, Y_VPF + 0.6)
    kit.via(cell, 5, 6, x_island, Y_VPF)
    kit.rect(cell, kit.METAL[6], plate_x + PLATE_W - 1.0, Y_VPF - 1.0, second_x + 1.0, Y_VPF + 1.0)

    # VDDA TO THE BOTTOM PLATES
    rail_y = HEIGHT - TOP_RAIL / 2
    pad_xs = (x_ibn1, X_PD, x_ibn2)
    for x in range(8, int(WIDTH) - 4, 6):
        if all(abs(x - pad) > 2.0 for pad in pad_xs) and not (plate_x + PLATE_W < x < second_x):
            kit.stack(cell, 3, 5, x, rail_y, columns=2)

    # OUTPUT AND PD PADS
    for name, x, y in (("ibn1", x_ibn1, mo1.middle()), ("pd", X_PD, LINES["pd"]), ("ibn2", x_ibn2, mo2.middle())):
        kit.stack(cell, 2, 4, x, y)
        vline(cell, 4, x, y, HEIGHT - PAD)
        ports[name] = (4, db.DBox(x - PAD / 2, HEIGHT - PAD, x + PAD / 2, HEIGHT))

    kit.pads(cell, ports, labels)
    return cell, ports


if __name__ == "__main__":
    kit.write(draw, sys.argv[1])
