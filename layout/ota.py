import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

THICK_OXIDE = (44, 0)
PSD = (14, 0)

WIDTH = 164.0
HEIGHT = 136.2

# ROW HEIGHTS
Y_RAIL = 0.6  # ptap under the vss rail
Y_SINK = 2.6
Y_TIE = 11.9  # second ptap, under the input row
Y_INPUT = 13.6
Y_LOAD = 25.2
Y_NTAP = 40.4
Y_CAP = 43.6
Y_CAP2 = Y_CAP + 46.0  # second row of Cc plates
INPUT_END = 104.0  # right end of the input row's substrate tie

# CHANNEL LINES BETWEEN THE NMOS AND PMOS ROWS (Metal2)
Y_INN = 19.4
Y_IBIAS = 19.4
Y_INP = 20.9
Y_PD = 22.4
Y_PDB = 23.2
Y_O1 = 24.0

LINE = 0.4
BUS = 0.5


class Device:
    """A placed MOS PCell: its strips (Metal1 centres), gates and Activ box in the parent's um."""

    def __init__(self, parent, kind, w, l, ng, x, y, gate_side):
        layout = parent.layout()
        child = kit.pcell(layout, kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        kit.place(parent, child, x, y)
        metal = sorted(s.dbbox() for s in child.shapes(kit.layer(layout, kit.METAL[1])).each())
        poly = sorted(s.dbbox() for s in child.shapes(kit.layer(layout, kit.GATPOLY)).each())
        self.cell = parent
        self.strips = [x + (b.left + b.right) / 2 for b in metal]
        self.gates = [(x + b.left, x + b.right) for b in poly]
        self.bottom = y
        self.top = y + w / ng
        self.left = x
        self.right = self.strips[-1] + 0.15
        self.side = gate_side
        self.strap = None

    def gate_bar(self, strap_from=None, strap_to=None):
        """Poly bar over every gate with one contact each, and a Metal1 strap along it."""
        if self.side == "top":
            bar = (self.top + 0.18, self.top + 0.62)
            strap = (self.top + 0.22, self.top + 0.58)
            contact = self.top + 0.40
        else:
            bar = (self.bottom - 0.62, self.bottom - 0.18)
            strap = (self.bottom - 0.58, self.bottom - 0.22)
            contact = self.bottom - 0.40
        left, right = self.gates[0][0], self.gates[-1][1]
        kit.rect(self.cell, kit.GATPOLY, left, bar[0], right, bar[1])
        for gate_left, gate_right in self.gates:
            middle = (gate_left + gate_right) / 2
            kit.rect(self.cell, kit.CONT, middle - 0.08, contact - 0.08, middle + 0.08, contact + 0.08)
        x1 = left if strap_from is None else strap_from
        x2 = right if strap_to is None else strap_to
        kit.rect(self.cell, kit.METAL[1], x1, strap[0], x2, strap[1])
        self.strap = (x1, strap[0], x2, strap[1])
        return (strap[0] + strap[1]) / 2

    def extend(self, index, y):
        """Runs a strip's Metal1 on from the Activ edge to y."""
        x = self.strips[index]
        edge = self.top if y > self.top else self.bottom
        kit.rect(self.cell, kit.METAL[1], x - 0.08, edge, x + 0.08, y)

    def tap(self, index, y, top=2, columns=1):
        kit.via(self.cell, 1, top, self.strips[index], y, columns=columns)

    def gate_middle(self, index=None):
        if index is None:
            index = len(self.gates) // 2
        return sum(self.gates[index]) / 2


def hline(cell, level, x1, x2, y, width=LINE):
    kit.rect(cell, kit.METAL[level], min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vline(cell, level, x, y1, y2, width=LINE):
    kit.rect(cell, kit.METAL[level], x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def dummy(device, tie_y):
    """Gate, source and drain on one net, so that LVS drops the device."""
    strap_y = device.gate_bar(strap_from=device.strips[0] - 0.08, strap_to=device.strips[-1] + 0.08)
    for index in range(len(device.strips)):
        device.extend(index, strap_y)
        device.extend(index, tie_y)


def draw(layout, labels=True):
    cell = layout.create_cell("ota")
    ports = {}

    def port(level, name, x1, y1, x2, y2):
        if labels:
            kit.pin(cell, level, name, x1, y1, x2, y2)
        else:
            kit.rect(cell, kit.METAL[level], x1, y1, x2, y2)
        ports[name] = (level, db.DBox(x1, y1, x2, y2))

    # VSS RAIL AND SUBSTRATE TIES
    kit.place(cell, kit.pcell(layout, "ptap1", w="158u", l="0.78u"), 3.0, Y_RAIL)
    kit.rect(cell, kit.METAL[1], 2.6, Y_RAIL, 161.4, Y_RAIL + 0.78)
    port(3, "vss", 0.0, 0.0, WIDTH, 1.6)
    for x in range(6, 160, 8):
        kit.via(cell, 1, 3, x, Y_RAIL + 0.39, columns=2)
    kit.place(cell, kit.pcell(layout, "ptap1", w=f"{INPUT_END - 2.6:.1f}u", l="0.78u"), 2.6, Y_TIE)
    kit.rect(cell, kit.METAL[1], 2.6, Y_TIE, INPUT_END, Y_TIE + 0.78)
    tie_y = Y_TIE + 0.39
    kit.via(cell, 1, 3, INPUT_END - 0.7, tie_y, columns=2)
    vline(cell, 3, INPUT_END - 0.7, tie_y, 0.8, width=0.6)

    # OUTPUT SINK
    sink = Device(cell, "nmosHV", 280, 4, 35, 3.0, Y_SINK, "top")
    ibias_y = sink.gate_bar(strap_from=0.25)
    sink_bus = Y_SINK + 4.0
    hline(cell, 2, sink.strips[1], WIDTH - 0.45, sink_bus, width=0.8)
    for index in range(len(sink.strips)):
        if index % 2:
            sink.tap(index, sink_bus)
        else:
            sink.extend(index, Y_RAIL + 0.78)
    kit.via(cell, 1, 3, 0.6, ibias_y, columns=2)
    port(3, "ibias", 0.0, ibias_y - 0.6, 1.2, ibias_y + 0.6)
    kit.via(cell, 2, 3, WIDTH - 0.6, sink_bus)
    port(3, "out", WIDTH - 1.2, sink_bus - 0.6, WIDTH, sink_bus + 0.6)
    kit.rect(cell, THICK_OXIDE, 2.4, Y_SINK - 0.52, sink.right + 0.5, Y_SINK + 8.0 + 0.96)

    # INPUT PAIR, COMMON CENTROID
    tail_bus, o1_bus, d1_bus = Y_INPUT + 1.2, Y_INPUT + 2.4, Y_INPUT + 3.6
    o1_riser, d1_riser = 37.0, 37.8
    left_dummy = Device(cell, "nmosHV", 4.5, 1.5, 1, 3.0, Y_INPUT, "top")
    dummy(left_dummy, tie_y)
    pair = []
    x = 5.9
    for name in "ABBA":
        device = Device(cell, "nmosHV", 27, 1.5, 6, x, Y_INPUT, "top")
        device.name = name
        pair.append(device)
        x = device.right + 0.7
    right_dummy = Device(cell, "nmosHV", 4.5, 1.5, 1, x, Y_INPUT, "top")
    dummy(right_dummy, tie_y)
    for device in pair:
        strap_y = device.gate_bar()
        riser = device.gate_middle()
        target = Y_INP if device.name == "A" else Y_INN
        vline(cell, 1, riser, strap_y, target, width=0.2)
        kit.via(cell, 1, 2, riser, target)
        for index in range(len(device.strips)):
            if index % 2:
                device.tap(index, o1_bus if device.name == "A" else d1_bus)
            else:
                device.tap(index, tail_bus)
    a_risers = [device.gate_middle() for device in pair if device.name == "A"]
    b_risers = [device.gate_middle() for device in pair if device.name == "B"]
    hline(cell, 2, 0.3, max(a_risers), Y_INP)
    hline(cell, 2, 0.3, max(b_risers), Y_INN)
    kit.via(cell, 2, 3, 0.6, Y_INP)
    kit.via(cell, 2, 3, 0.6, Y_INN)
    port(3, "inp", 0.0, Y_INP - 0.6, 1.2, Y_INP + 0.6)
    port(3, "inn", 0.0, Y_INN - 0.6, 1.2, Y_INN + 0.6)
    hline(cell, 2, pair[0].strips[1], max(o1_riser + 0.15, pair[3].strips[-2] + 0.1), o1_bus, width=BUS)
    hline(cell, 2, pair[1].strips[1], max(d1_riser + 0.15, pair[2].strips[-2] + 0.1), d1_bus, width=BUS)

    # TAIL AND REFERENCE MIRROR
    tail = Device(cell, "nmosHV", 56, 2, 14, right_dummy.right + 1.3, Y_INPUT, "top")
    reference = Device(cell, "nmosHV", 4, 2, 1, tail.right + 0.95, Y_INPUT, "top")
    strap_y = tail.gate_bar(strap_to=reference.strips[1] + 0.08)
    reference.gate_bar(strap_from=reference.gates[0][0], strap_to=reference.strips[1] + 0.08)
    for index in range(len(tail.strips)):
        if index % 2:
            tail.tap(index, tail_bus)
        else:
            tail.extend(index, tie_y)
    reference.extend(0, tie_y)
    reference.extend(1, strap_y)
    hline(cell, 2, pair[0].strips[0], tail.strips[-1], tail_bus, width=BUS)
    tail_riser = tail.gate_middle()
    vline(cell, 1, tail_riser, strap_y, Y_IBIAS, width=0.2)
    kit.via(cell, 1, 2, tail_riser, Y_IBIAS)

    # POWER-DOWN NMOS
    pd_reference = Device(cell, "nmosHV", 1, 0.6, 1, reference.left + 4.0, Y_INPUT, "top")
    pd_inverter = Device(cell, "nmosHV", 0.5, 0.6, 1, reference.left + 6.5, Y_INPUT, "top")
    for device in (pd_reference, pd_inverter):
        strap_y = device.gate_bar()
        device.extend(0, tie_y)
        riser = device.gate_middle()
        vline(cell, 1, riser, strap_y, Y_PD, width=0.2)
        kit.via(cell, 1, 2, riser, Y_PD)
    ibias_riser = pd_reference.strips[1]
    pd_reference.tap(1, Y_INPUT + 0.5, top=3, columns=2)
    vline(cell, 3, ibias_riser, ibias_y, Y_IBIAS)
    kit.via(cell, 1, 3, ibias_riser, ibias_y, columns=2)
    kit.via(cell, 2, 3, ibias_riser, Y_IBIAS)
    hline(cell, 2, tail_riser, ibias_riser, Y_IBIAS)
    pdb_riser = pd_inverter.strips[1]
    pd_inverter.tap(1, Y_INPUT + 0.25, top=3, columns=2)
    vline(cell, 3, pdb_riser, Y_INPUT + 0.25, Y_PDB)
    kit.via(cell, 2, 3, pdb_riser, Y_PDB)
    hline(cell, 2, 0.3, pd_inverter.gate_middle(), Y_PD)
    kit.via(cell, 2, 3, 0.6, Y_PD)
    port(3, "pd", 0.0, Y_PD - 0.6, 1.2, Y_PD + 0.6)
    kit.rect(cell, THICK_OXIDE, 2.4, Y_INPUT - 0.52, pd_inverter.right + 1.9, Y_INPUT + 4.5 + 0.96)

    # PMOS LOADS, COMMON CENTROID
    vdda_y = Y_NTAP + 0.5
    load_d1, load_o1 = Y_LOAD + 2.0, Y_LOAD + 4.0
    loads = []
    x = 3.0
    for name in "DABBAD":
        device = Device(cell, "pmosHV", 14, 3, 1, x, Y_LOAD, "bottom")
        device.name = name
        loads.append(device)
        x = device.right + 0.62
    for device in loads:
        if device.name == "D":
            dummy(device, vdda_y)
            continue
        device.extend(0, vdda_y)
        if device.name == "A":
            device.extend(1, device.bottom - 0.4)
            device.tap(1, load_d1)
        else:
            device.tap(1, load_o1)
    left = loads[1].gates[0][0]
    right = loads[4].strips[1] + 0.08
    loads[1].gate_bar(strap_from=left, strap_to=right)
    for device in loads[2:5]:
        device.gate_bar(strap_from=left, strap_to=right)
    hline(cell, 2, loads[1].strips[1], d1_riser + 0.15, load_d1, width=BUS)
    hline(cell, 2, loads[2].strips[1], o1_riser + 0.15, load_o1, width=BUS)

    # POWER-DOWN PMOS
    pd_load = Device(cell, "pmosHV", 1, 0.5, 1, x + 1.2, Y_LOAD, "bottom")
    pd_driver = Device(cell, "pmosHV", 1, 0.5, 1, x + 3.2, Y_LOAD, "bottom")
    pd_bar = Device(cell, "pmosHV", 0.5, 0.5, 1, x + 5.2, Y_LOAD, "bottom")
    for device, line in ((pd_load, Y_PDB), (pd_driver, Y_PDB), (pd_bar, Y_PD)):
        strap_y = device.gate_bar()
        device.extend(0, vdda_y)
        riser = device.gate_middle()
        vline(cell, 1, riser, strap_y, line, width=0.2)
        kit.via(cell, 1, 2, riser, line)
    pd_load.extend(1, load_d1)
    pd_load.tap(1, load_d1)
    pd_driver.extend(1, load_o1)
    pd_driver.tap(1, load_o1)
    pd_bar.tap(1, Y_LOAD + 0.25)
    vline(cell, 2, pd_bar.strips[1], Y_LOAD + 0.25, Y_PDB, width=0.3)
    hline(cell, 2, pd_load.gate_middle(), pdb_riser, Y_PDB)

    # STAGE 1 RISERS
    vline(cell, 3, o1_riser, o1_bus, load_o1)
    for y in (o1_bus, Y_O1, load_o1):
        kit.via(cell, 2, 3, o1_riser, y)
    vline(cell, 3, d1_riser, d1_bus, load_d1)
    for y in (d1_bus, load_d1):
        kit.via(cell, 2, 3, d1_riser, y)

    # OUTPUT DRIVER
    # Grown leftwards over the stage 1 risers, which stay on Metal3, so its right edge and the well stay put.
    driver = Device(cell, "pmosHV", 392, 1, 28, pd_bar.right + 1.2, Y_LOAD, "bottom")
    strap_y = driver.gate_bar()
    driver_bus = Y_LOAD + 3.0
    out_riser = 71.5
    for index in range(len(driver.strips)):
        if index % 2:
            driver.tap(index, driver_bus)
        else:
            driver.extend(index, vdda_y)
    hline(cell, 2, driver.strips[1], max(out_riser + 0.15, driver.strips[-2] + 0.1), driver_bus, width=BUS)
    driver_riser = driver.gate_middle()
    vline(cell, 1, driver_riser, strap_y, Y_O1, width=0.2)
    kit.via(cell, 1, 2, driver_riser, Y_O1)

    # VDDA RAIL AND WELL
    well_right = round(driver.right + 0.74, 2)
    kit.place(cell, kit.pcell(layout, "ntap1", w=f"{driver.right + 0.34 - 2.5:.2f}u", l="1u"), 2.5, Y_NTAP)
    kit.rect(cell, kit.METAL[1], 2.5, Y_NTAP, 162.8, Y_NTAP + 1.0)
    kit.rect(cell, kit.NWELL, 2.2, Y_LOAD - 0.62, well_right, Y_NTAP + 1.24)
    kit.rect(cell, PSD, 2.82, Y_LOAD - 0.4, driver.right + 0.1, driver.top + 0.62)
    kit.rect(cell, THICK_OXIDE, 2.4, Y_LOAD - 0.96, driver.right + 0.5, driver.top + 0.32)
    strap_x = 162.3
    kit.via(cell, 1, 3, strap_x, vdda_y, columns=2)
    vline(cell, 3, strap_x, Y_NTAP, HEIGHT, width=1.0)
    port(3, "vdda", 0.0, HEIGHT - 1.4, WIDTH, HEIGHT)

    # NULLING RESISTOR
    # Drawn straight, so the PCell's l of 25u is the drawn length.
    resistor_y = Y_LOAD + 1.0
    kit.place(cell, kit.pcell(layout, "rppd", w="2u", l="25u"), 126.5, resistor_y, rotation=90)
    o1_end, cz_end = 101.22, 126.78
    kit.via(cell, 1, 2, o1_end, resistor_y + 1.0, rows=2)
    vline(cell, 2, o1_end, resistor_y + 1.0, Y_O1, width=0.3)
    hline(cell, 2, o1_riser, o1_end, Y_O1)
    kit.via(cell, 1, 3, cz_end, resistor_y + 1.0, rows=2)

    # COMPENSATION CAPACITOR, FOUR PLATES IN PARALLEL
    # Top plates (TopMetal1) on cz, bottom plates (Metal5) on out; one Metal5 and one TopMetal1 spine join all four.
    plate = kit.pcell(layout, "cmim", w="76u", l="44.2u")
    for y in (Y_CAP, Y_CAP2):
        kit.place(cell, plate, 3.0, y)
        kit.place(cell, plate, 80.8, y)
        kit.rect(cell, kit.METAL[6], 78.0, y + 20.0, 82.0, y + 24.0)
    kit.rect(cell, kit.METAL[5], 79.0, Y_CAP - 0.6, 81.0, Y_CAP2 + 44.8)
    kit.rect(cell, kit.METAL[6], 78.0, Y_CAP + 20.0, 82.0, Y_CAP2 + 24.0)
    island_y = Y_NTAP + 1.6
    vline(cell, 3, cz_end, resistor_y + 1.0, island_y)
    kit.via(cell, 3, 5, cz_end, island_y, columns=2)
    kit.rect(cell, kit.METAL[5], cz_end - 0.6, island_y - 0.6, cz_end + 0.6, island_y + 0.6)
    kit.via(cell, 5, 6, cz_end, island_y)
    kit.rect(cell, kit.METAL[6], cz_end - 1.0, island_y - 0.8, cz_end + 1.0, Y_CAP + 4.0)
    tab_y = Y_NTAP + 2.0
    vline(cell, 3, out_riser, sink_bus, tab_y)
    for y in (sink_bus, driver_bus):
        kit.via(cell, 2, 3, out_riser, y)
    kit.via(cell, 3, 5, out_riser, tab_y, columns=2)
    kit.rect(cell, kit.METAL[5], out_riser - 0.7, tab_y - 0.4, out_riser + 0.7, Y_CAP)

    return cell, ports


if __name__ == "__main__":
    kit.write(draw, sys.argv[1])
