import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
import bias  # noqa: E402
import diffamp  # noqa: E402
import integrator  # noqa: E402
import lshift  # noqa: E402

# FLOORPLAN
# The core sits over a routing channel with the difference amplifier to its right, so that vs
# crosses only the gap between them. Under the channel, the shifter row and the bias stand on the
# vss strap of the bottom edge, which also takes the 1.2 V phases and vddl. The sensor pins leave on
# the left edge and vg, vor, voc and vd on the right. The channel routes every net on a track of its
# own, Metal3 along the track and Metal4 up and down to the pads.
STRAP = 4.0  # vss strap along the bottom edge, vdda strap along the top edge
EDGE_STRAP = 6.0  # Metal4 vss strap at the left edge and vdda strap at the right edge
EDGE_STRAP_X = 1.5
CB_TRACKS_X = 10.0  # first of the four Metal4 risers to the core's C_B phase pads
CORE_X = 18.0
BAND_Y = 2.0  # band cells' vss rails overlap the bottom strap
ROW_X = 28.4  # first shifter, placed so that no shifter output rises under a core pad of another net
BIAS_GAP = 6.0  # last shifter to the bias
CORE_GAP = 14.0  # core to the difference amplifier
ECOM_X = 2.5  # ecom riser, right of the core edge
GAP_STRAP_X = 6.0  # vss strap in the gap, right of the core edge
RIGHT_MARGIN = 14.0  # difference amplifier to the right edge
TRACK = 1.5
LINE = 0.5
CHANNEL_MARGIN = 2.5  # band rail and core rails to the nearest track
PIN = 1.0
SEPARATION = 1.0  # least centre distance of two Metal4 risers of different nets

# shifters from left to right, (phase pin, out net, outb net); pdb has no load
SHIFTERS = (
    ("cba_l", "cba", "cbab"),
    ("cbb_l", "cbb", "cbbb"),
    ("on_l", "pdb", "pd"),
    ("rst_l", "rst", "rstb"),
    ("sel1_l", "sel1", "sel1b"),
    ("sel2_l", "sel2", "sel2b"),
    ("rstf_l", "rstf", "rstfb"),
    ("smp_l", "smp", "smpb"),
    ("trim_l", "trim", "trimb"),
)
CB_NETS = ("cba", "cbab", "cbb", "cbbb")
LEFT_PINS = ("e1", "e2", "ecom")
SENSOR_NETS = ("e1", "e2", "ecom")
SHIELDS = 2  # vss tracks kept free for them
RIGHT_PINS = ("vg",)
# preferred order of the tracks from the core down, where the risers allow it
TRACK_ORDER = ("ecom", "e1", "e2", "vg", "ibn1", "ibn2", "pd", "rst", "rstb", "sel1", "sel1b", "sel2", "sel2b",
               "cba", "cbab", "cbb", "cbbb", "rstf", "rstfb", "smp", "smpb", "trim", "trimb")


def hline(cell, level, x1, x2, y, width=LINE):
    kit.rect(cell, kit.METAL[level], min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def vline(cell, level, x, y1, y2, width=LINE):
    kit.rect(cell, kit.METAL[level], x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def place(parent, child, ports, x, y):
    transform = db.DCplxTrans(1.0, 0, False, x, y)
    parent.insert(db.DCellInstArray(child.cell_index(), transform))
    return {name: (level, transform * box) for name, (level, box) in ports.items()}


def snap(value):
    return round(value * 200) / 200


class Riser:
    """A Metal4 run between a net's track and a pad, up from the band or down from the blocks."""

    def __init__(self, net, x, y, up):
        self.net, self.x, self.y, self.up = net, snap(x), y, up


def order_tracks(risers):
    """Nets from the lowest track up. A riser from the band must end below a riser from above that
    it would otherwise overlap, which gives the order its constraints."""
    nets = sorted({riser.net for riser in risers}, key=TRACK_ORDER.index)
    below = {net: set() for net in nets}
    for low in risers:
        for high in risers:
            if low.net != high.net and abs(low.x - high.x) < SEPARATION:
                if low.up == high.up:
                    raise ValueError(f"risers of {low.net} and {high.net} at x = {low.x} and {high.x} overlap")
                if low.up:
                    below[high.net].add(low.net)
    ordered = []
    pending = list(reversed(nets))
    while pending:
        ready = [net for net in pending if below[net] <= set(ordered)]
        if not ready:
            raise ValueError(f"the track constraints of {pending} form a cycle")
        ordered.append(ready[0])
        pending.remove(ready[0])
    return ordered


def draw(layout, labels=True):
    cell = layout.create_cell("dogbone")
    core, core_ports = integrator.draw(layout, labels=False)
    amp, amp_ports = diffamp.draw(layout, labels=False)
    reference, reference_ports = bias.draw(layout, labels=False)
    shifter, shifter_ports = lshift.draw(layout, labels=False)
    shifter_pd, shifter_pd_ports = lshift.draw_pd(layout, labels=False)

    # BAND
    band = []
    x = ROW_X
    for pin_name, out, outb in SHIFTERS:
        child, child_ports = (shifter_pd, shifter_pd_ports) if pin_name == "on_l" else (shifter, shifter_ports)
        band.append((pin_name, out, outb, place(cell, child, child_ports, x, BAND_Y)))
        x += child.dbbox().width()
    row_right = x
    bias_x = row_right + BIAS_GAP
    ref = place(cell, reference, reference_ports, bias_x, BAND_Y)
    band_top = BAND_Y + max(shifter.dbbox().height(), shifter_pd.dbbox().height(), reference.dbbox().height())

    # RISERS
    risers = []
    for _, out, outb, ports in band:
        for net, pad in ((out, "out"), (outb, "outb")):
            if net != "pdb":
                box = ports[pad][1]
                risers.append(Riser(net, box.center().x, box.bottom, True))
    for net in ("pd", "ibn1", "ibn2"):
        box = ref[net][1]
        risers.append(Riser(net, box.center().x, box.bottom, True))

    core_bottom_names = {"rst": "rst", "rstb": "rstb", "sel1": "sel1", "sel1b": "sel1b", "sel2": "sel2",
                         "sel2b": "sel2b", "e1": "e1", "e2": "e2", "vg": "vg", "pd": "pd", "ibias": "ibn1"}
    amp_bottom_names = {"smp": "smp", "smpb": "smpb", "rstf": "rstf", "rstfb": "rstfb", "trim": "trim",
                        "trimb": "trimb", "pd": "pd", "ibias": "ibn2"}
    nets = sorted({riser.net for riser in risers} | set(core_bottom_names.values()) | set(CB_NETS) | {"ecom"},
                  key=TRACK_ORDER.index)

    # CHANNEL
    # Placed once the number of tracks is known, with the risers from above drawn to the blocks'
    # pads after the blocks are placed.
    channel_bottom = band_top + CHANNEL_MARGIN
    core_y = channel_bottom + (len(nets) + SHIELDS - 1) * TRACK + CHANNEL_MARGIN + 1.0
    core_right = CORE_X + core.dbbox().width()
    amp_x = core_right + CORE_GAP
    op = place(cell, core, core_ports, CORE_X, core_y)
    da = place(cell, amp, amp_ports, amp_x, core_y)
    width = amp_x + amp.dbbox().width() + RIGHT_MARGIN
    top = core_y + max(core.dbbox().height(), amp.dbbox().height())
    height = top + STRAP - 1.4

    for pad, net in core_bottom_names.items():
        box = op[pad][1]
        risers.append(Riser(net, box.center().x, box.top, False))
    for pad, net in amp_bottom_names.items():
        box = da[pad][1]
        risers.append(Riser(net, box.center().x, box.top, False))
    cb_x = {net: CB_TRACKS_X + TRACK * index for index, net in enumerate(CB_NETS)}
    for net in CB_NETS:
        risers.append(Riser(net, cb_x[net], op[net][1].center().y, False))
    ecom_x = core_right + ECOM_X
    ecom_top = max(op["vs"][1].center().y, da["vs"][1].center().y)
    risers.append(Riser("ecom", ecom_x, ecom_top, False))

    ordered = order_tracks(risers)
    # A vss track separates two neighbours that would otherwise couple in parallel with a sensor
    # capacitor (e1, e2 and ecom).
    track_y, shields, index = {}, [], 0
    for below, net in zip([None] + ordered, ordered):
        if below in SENSOR_NETS and net in SENSOR_NETS:
            shields.append((below, net, round(channel_bottom + TRACK * index, 3)))
            index += 1
        track_y[net] = round(channel_bottom + TRACK * index, 3)
        index += 1
    if len(shields) > SHIELDS:
        raise ValueError(f"the channel has room for {SHIELDS} shield tracks, not {len(shields)}")

    ports = {}
    for net in ordered:
        y = track_y[net]
        xs = [riser.x for riser in risers if riser.net == net]
        left = 0.0 if net in LEFT_PINS else min(xs) - LINE / 2
        right = width if net in RIGHT_PINS else max(xs) + LINE / 2
        hline(cell, 3, left, right, y)
        if net in LEFT_PINS:
            ports[net] = (3, db.DBox(0.0, y - PIN / 2, PIN, y + PIN / 2))
        if net in RIGHT_PINS:
            ports[net] = (3, db.DBox(width - PIN, y - PIN / 2, width, y + PIN / 2))
    extent = {}
    for net in ordered:
        xs = [riser.x for riser in risers if riser.net == net]
        extent[net] = max(xs) + LINE / 2
    strap_x = EDGE_STRAP_X + EDGE_STRAP / 2
    for below, above, y in shields:
        hline(cell, 3, EDGE_STRAP_X + 0.5, max(extent[below], extent[above]) + TRACK, y)
        kit.via(cell, 3, 4, strap_x, y)

    # Two risers of one net closer than a via's width share the first one's via.
    vias = []
    for riser in risers:
        y = track_y[riser.net]
        end = riser.y + LINE / 2 if riser.net in CB_NETS + ("ecom",) else riser.y
        vline(cell, 4, riser.x, y, end)
        if not any(net == riser.net and abs(x - riser.x) < LINE for net, x in vias):
            kit.via(cell, 3, 4, riser.x, y)
            vias.append((riser.net, riser.x))

    # C_B PHASES INTO THE CORE'S LEFT EDGE
    for net in CB_NETS:
        box = op[net][1]
        y = box.center().y
        kit.via(cell, 3, 4, cb_x[net], y)
        hline(cell, 3, cb_x[net] - 0.2, box.right, y)

    # VS AND ECOM
    for box in (op["vs"][1], da["vs"][1]):
        hline(cell, 4, ecom_x - LINE / 2, box.center().x, box.center().y, min(LINE, box.height()))

    # REFERENCES AND OUTPUT ON THE RIGHT EDGE
    for name in ("vor", "voc", "vd"):
        box = da[name][1]
        y = box.center().y
        kit.via(cell, 3, 4, box.center().x, y)
        hline(cell, 3, box.center().x, width, y)
        ports[name] = (3, db.DBox(width - PIN, y - PIN / 2, width, y + PIN / 2))

    # PHASE PINS AND VDDL ON THE BOTTOM EDGE
    for pin_name, _, _, child_ports in band:
        box = child_ports["in"][1]
        vline(cell, 4, box.center().x, 0.0, box.top, PIN)
        ports[pin_name] = (4, db.DBox(box.center().x - PIN / 2, 0.0, box.center().x + PIN / 2, PIN))
    vddl = band[0][3]["vddl"][1]
    vddl_x = ROW_X - 3.0
    kit.rect(cell, kit.METAL[3], vddl_x - 1.0, vddl.bottom, ROW_X + 0.5, vddl.top)
    kit.via(cell, 3, 4, vddl_x, vddl.center().y, columns=2, rows=2)
    vline(cell, 4, vddl_x, 0.0, vddl.center().y + 0.5, 2.0)
    ports["vddl"] = (4, db.DBox(vddl_x - 1.0, 0.0, vddl_x + 1.0, PIN))

    # VSS
    # The bottom strap feeds the band directly and the blocks' rails through the Metal4 straps at the
    # left edge and in the core's gap.
    kit.rect(cell, kit.METAL[3], 0.0, 0.0, width, STRAP)
    kit.rect(cell, kit.METAL[3], 0.0, core_y, amp_x + 0.5, core_y + 2.0)
    for x in (EDGE_STRAP_X + EDGE_STRAP / 2, core_right + GAP_STRAP_X + EDGE_STRAP / 2):
        vline(cell, 4, x, 0.0, core_y + 2.0, EDGE_STRAP)
        for y in (STRAP / 2, core_y + 1.0):
            kit.via(cell, 3, 4, x, y, columns=8, rows=3)
    ports["vss"] = (3, db.DBox(0.0, 0.0, width, STRAP))

    # VDDA
    # The top strap joins the blocks' top rails and comes down the right edge to the band's rail.
    kit.rect(cell, kit.METAL[3], 0.0, top - 1.4, width, height)
    amp_top = da["vdda"][1]
    for x in (amp_x - 1.0, amp_x + amp.dbbox().width() + 1.0):
        kit.rect(cell, kit.METAL[3], x - 1.0, amp_top.bottom, x + 1.0, top)
    band_rail = (band_top - 1.4, band_top + 1.0)
    kit.rect(cell, kit.METAL[3], ROW_X - 2.0, band_rail[0], width, band_rail[1])
    row_top = band[0][3]["vdda"][1]
    for x in (ROW_X - 1.0, row_right + 1.0):
        kit.rect(cell, kit.METAL[3], x - 1.0, row_top.bottom, x + 1.0, band_rail[1])
    bias_top = ref["vdda"][1]
    kit.rect(cell, kit.METAL[3], bias_x, bias_top.bottom, bias_x + reference.dbbox().width(), band_rail[1])
    x = width - EDGE_STRAP_X - EDGE_STRAP / 2
    vline(cell, 4, x, band_rail[0], height, EDGE_STRAP)
    for y in (sum(band_rail) / 2, (top - 1.4 + height) / 2):
        kit.via(cell, 3, 4, x, y, columns=8, rows=3)
    ports["vdda"] = (3, db.DBox(0.0, height - STRAP, width, height))

    kit.pads(cell, ports, labels)
    return cell, ports


if __name__ == "__main__":
    kit.write(draw, sys.argv[1])
