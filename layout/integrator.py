import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import cbarray  # noqa: E402
import intsw  # noqa: E402
import ota  # noqa: E402

THICK_OXIDE = (44, 0)

# FLOORPLAN
# cbarray is mirrored so that its sum pad faces the OTA across the channel, and
# the OTA is raised until inn lines up with it, so sum is one straight Metal3 run.
# intsw sits in the channel just under that run. The bottom edge carries e1, e2
# and the channel signals on Metal4 over the vss rail.
RAIL = 2.0  # core vss rail
TRACK = 1.5  # Metal4 tracks to the bottom edge
TRACK_WIDTH = 0.6
LINE = 0.4
SUM_WIDTH = 0.4
SUM_CLEARANCE = 0.85  # intsw top edge to the sum run
CONTROL_X = 1.5  # cbarray edge to the first control track
SWITCH_GAP = 1.4  # last control track to intsw
CLAMP_X = 4.0  # OTA left edge to the clamp
CLAMP_Y = 3.5
CLAMP_GATE_X = -0.35  # gate contact left of the clamp's source
VS_Y = 10.0  # vs under the OTA
VS_BEND = 1.5  # vs jogs down this far below intsw's vs pad
MARGIN = 2.0  # OTA right edge to the core edge, room for the vs riser
STRAPS = (10.0, 60.0, 110.0, 155.0)  # vss straps under the OTA, from its left edge
CB_STRAPS = (8.0, 45.0, 82.0)  # vdda straps above cbarray
PAD = 1.0


def hline(cell, level, x1, x2, y, width=LINE):
    kit.rect(cell, kit.METAL[level], x1, y - width / 2, x2, y + width / 2)


def vline(cell, level, x, y1, y2, width=LINE):
    kit.rect(cell, kit.METAL[level], x - width / 2, y1, x + width / 2, y2)


def place(parent, child, transform):
    parent.insert(db.DCellInstArray(child.cell_index(), transform))
    return transform


def moved(ports, transform):
    return {name: (level, transform * box) for name, (level, box) in ports.items()}


def draw(layout, labels=True):
    cell = layout.create_cell("integrator")
    amp, amp_ports = ota.draw(layout, labels=False)
    switch, switch_ports = intsw.draw(layout, labels=False)
    array, array_ports = cbarray.draw(layout, labels=False)

    # PLACEMENT
    array_box = array.dbbox()
    cb = moved(array_ports, place(cell, array, db.DCplxTrans(1.0, 180, True, array_box.width(), 0.0)))
    sum_y = cb["sum"][1].center().y
    channel = array_box.width()
    tracks = [channel + CONTROL_X + TRACK * index for index in range(6)]
    switch_x = tracks[-1] + SWITCH_GAP
    switch_y = sum_y - SUM_WIDTH / 2 - SUM_CLEARANCE - switch.dbbox().height()
    sw = moved(switch_ports, place(cell, switch, db.DCplxTrans(1.0, 0, False, switch_x, switch_y)))
    switch_right = switch_x + switch.dbbox().width()
    x_vs, x_vg, x_pd, x_ibias = (switch_right + 1.2 + TRACK * index for index in range(4))
    amp_x = x_ibias + TRACK
    amp_y = sum_y - amp_ports["inn"][1].center().y
    op = moved(amp_ports, place(cell, amp, db.DCplxTrans(1.0, 0, False, amp_x, amp_y)))
    width = amp_x + amp.dbbox().width() + MARGIN
    height = amp_y + amp.dbbox().height()
    ports = {}

    def bottom_port(name, x, top):
        vline(cell, 4, x, 0.0, top, TRACK_WIDTH)
        ports[name] = (4, db.DBox(x - PAD / 2, 0.0, x + PAD / 2, PAD))

    # SUPPLY RAILS
    ports["vss"] = (3, db.DBox(0.0, 0.0, width, RAIL))
    ports["vdda"] = (3, db.DBox(0.0, op["vdda"][1].bottom, width, height))
    for name in ("vss", "vdda"):
        box = ports[name][1]
        kit.rect(cell, kit.METAL[3], box.left, box.bottom, box.right, box.top)
    for offset in STRAPS:
        x = amp_x + offset
        kit.rect(cell, kit.METAL[3], x - 1.0, RAIL, x + 1.0, op["vss"][1].top)
    for x in CB_STRAPS:
        kit.rect(cell, kit.METAL[3], x - 1.0, cb["vdda"][1].bottom, x + 1.0, ports["vdda"][1].bottom + 0.5)

    # intsw supplies: vss along the OTA rail, vdda up on Metal4
    pad = sw["vss"][1]
    kit.rect(cell, kit.METAL[3], pad.left, pad.bottom + 0.2, amp_x + 0.3, op["vss"][1].top)
    pad = sw["vdda"][1]
    rail_y = ports["vdda"][1].center().y
    kit.via(cell, 3, 4, pad.center().x, pad.center().y)
    vline(cell, 4, pad.center().x, pad.center().y, rail_y, TRACK_WIDTH)
    kit.via(cell, 3, 4, pad.center().x, rail_y, columns=2, rows=2)

    # SUMMING NODE
    hline(cell, 3, cb["sum"][1].center().x, op["inn"][1].center().x, sum_y, SUM_WIDTH)
    pad = sw["sum"][1]
    kit.rect(cell, kit.METAL[3], pad.left, pad.top - 0.2, pad.right, sum_y)

    # CONTROL LINES
    # The highest pad takes the outermost track, so no stub crosses a track.
    names = sorted(("rst", "rstb", "sel1", "sel1b", "sel2", "sel2b"), key=lambda name: -sw[name][1].center().y)
    for name, x in zip(names, tracks):
        pad = sw[name][1]
        y = pad.center().y
        hline(cell, 3, x - 0.2, pad.center().x, y)
        kit.via(cell, 3, 4, x, y)
        bottom_port(name, x, y)
    for name in ("cba", "cbab", "cbb", "cbbb"):
        ports[name] = cb[name]

    # ELECTRODES
    for name in ("e1", "e2"):
        pad = sw[name][1]
        y = round(pad.center().y, 2)  # the pad is 1.595 um tall, so its middle is off the 5 nm grid
        kit.via(cell, 3, 4, pad.center().x, y)
        bottom_port(name, pad.center().x, y)

    # VG, PD AND IBIAS FROM THE OTA'S LEFT EDGE
    for name, x in (("inp", x_vg), ("pd", x_pd), ("ibias", x_ibias)):
        pad = op[name][1]
        y = pad.center().y
        hline(cell, 3, x - 0.2, pad.center().x, y)
        kit.via(cell, 3, 4, x, y)
        bottom_port("vg" if name == "inp" else name, x, y)
    vg_y = cb["vg"][1].center().y
    kit.via(cell, 3, 4, x_vg, vg_y)
    hline(cell, 3, cb["vg"][1].center().x, x_vg + 0.2, vg_y)

    # VS
    # Metal4 from intsw down the channel, Metal3 under the vg, pd and ibias
    # tracks, then Metal4 under the OTA over the vss straps and up to out.
    pad = sw["vs"][1]
    bend_y = pad.center().y - VS_BEND
    kit.via(cell, 3, 4, pad.center().x, pad.center().y)
    vline(cell, 4, pad.center().x, bend_y - TRACK_WIDTH / 2, pad.center().y)
    hline(cell, 4, pad.center().x - TRACK_WIDTH / 2, x_vs, bend_y, TRACK_WIDTH)
    vline(cell, 4, x_vs, VS_Y - TRACK_WIDTH / 2, bend_y + TRACK_WIDTH / 2, TRACK_WIDTH)
    kit.via(cell, 3, 4, x_vs, VS_Y)
    turn_x = amp_x + 1.5
    hline(cell, 3, x_vs - 0.2, turn_x + 0.2, VS_Y, TRACK_WIDTH)
    kit.via(cell, 3, 4, turn_x, VS_Y)
    hline(cell, 4, turn_x - 0.2, width, VS_Y, TRACK_WIDTH)
    out = op["out"][1]
    riser_x = (out.right + width) / 2
    vline(cell, 4, riser_x, VS_Y, out.center().y, TRACK_WIDTH)
    kit.via(cell, 3, 4, riser_x, out.center().y)
    hline(cell, 3, out.center().x, riser_x + 0.2, out.center().y, TRACK_WIDTH)
    ports["vs"] = (4, db.DBox(width - PAD, VS_Y - PAD / 2, width, VS_Y + PAD / 2))

    # ECOM CLAMP
    # Gate contact beside the source, so the drain can rise on Metal2 to vs.
    x0, y0 = amp_x + CLAMP_X, CLAMP_Y
    clamp = kit.pcell(layout, "nmosHV", w="2u", l="0.6u", ng="1")
    kit.place(cell, clamp, x0, y0)
    gate_x, gate_y = x0 + CLAMP_GATE_X, y0 + 2.34
    kit.rect(cell, kit.GATPOLY, gate_x - 0.25, y0 + 2.14, x0 + 0.94, y0 + 2.54)
    kit.rect(cell, kit.CONT, gate_x - 0.08, gate_y - 0.08, gate_x + 0.08, gate_y + 0.08)
    kit.rect(cell, kit.METAL[1], gate_x - 0.2, gate_y - 0.2, gate_x + 0.2, gate_y + 0.2)
    kit.stack(cell, 1, 3, gate_x, gate_y)
    kit.via(cell, 3, 4, x_pd, gate_y)
    hline(cell, 3, x_pd - 0.2, gate_x, gate_y)
    kit.rect(cell, THICK_OXIDE, gate_x - 0.5, y0 - 0.52, x0 + 1.55, y0 + 3.0)

    drain_x = x0 + 1.13
    kit.via(cell, 1, 2, drain_x, y0 + 1.0)
    vline(cell, 2, drain_x, y0 + 0.85, VS_Y + 0.2, 0.3)
    kit.stack(cell, 2, 4, drain_x, VS_Y)

    tap = kit.pcell(layout, "ptap1", w="2u", l="0.8u")
    kit.place(cell, tap, x0 - 0.5, 0.6)
    kit.rect(cell, kit.METAL[1], x0 + 0.07, 1.3, x0 + 0.23, y0)
    kit.rect(cell, kit.METAL[2], x0 - 0.4, 0.75, x0 + 1.4, 1.25)
    for x in (x0, x0 + 1.0):
        kit.via(cell, 1, 3, x, 1.0)

    # PORT LABELS
    kit.pads(cell, ports, labels)
    return cell, ports


if __name__ == "__main__":
    kit.write(draw, sys.argv[1])
