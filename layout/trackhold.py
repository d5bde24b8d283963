# Klostrip track-and-hold layout

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import METAL5_TEXT, PAD, Block, snap  # noqa: E402

PORTS = ["out", "shp", "strobe", "vbn", "vdd", "vss"]

block = Block("trackhold", PORTS)
rect = block.rect

# Arrangement, bottom row first, a line for each group
# Hold row: the hold capacitor at the right end, mirrored, with the sampling switch at its right edge next to the lanes.
# Hold row: the follower at the capacitor's left edge, and held joined through the top plate by two short Metal4
# stubs between vss shields, so that held never enters the shared channel.
# Hold row: the follower's current source, its mirror and the output switch left of the follower, on the follow side.
# Logic row: the supply divider and the delay and late-hold gates at the left.
# Logic row: the strobe divider, the strobe buffer and the track-enable gates at the right, next to the lanes,
# so that strobe_in and track stay short.
# Boost row: the logic rail's MOS capacitor at the left, then the boost capacitor and its switches towards the lanes,
# a whole row away from the hold capacitor and with the short gate, pass_g and track wiring that the pedestal needs.
# Logic and boost rows: the small devices are raised to the row's top, so that their straps to the channel stay short.


def place(group, device, x, y, skip=()):
    """Insert a device into a group at (x, y) and pass on its exits, less the nets in skip."""
    group.cell.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    for net, exit_x, exit_y in device.exits:
        if net not in skip:
            group.exits.append((net, snap(x + exit_x), snap(y + exit_y)))


def pmos_body(name, w, l, drain, gate, source, body):
    """Single-finger pmosHV whose well goes to its own net, with its tap row brought out apart."""
    device = block.device(name)
    cell = device.cell
    core = block.pcell(cell, "pmosHV", 0, 0, w=w, l=l, ng=1)
    stripes = block.boxes(core, "Metal1")
    finger = block.boxes(core, "GatPoly")[0]
    width = block.boxes(core, "Activ")[0].top
    right = max(stripes[-1].right, 0.6)
    reach = 0.9

    # Strap the source below and the drain above
    rect(cell, "Metal1", stripes[0].left, -reach, stripes[0].right, 0)
    rect(cell, "Metal1", stripes[1].left, width, stripes[1].right, width + reach)
    rect(cell, "Metal1", -2.6, -reach - 0.5, right + 0.3, -reach)
    rect(cell, "Metal1", -0.3, width + reach, right + 0.3, width + reach + 0.5)

    # Contact the gate left of the active area
    rect(cell, "GatPoly", finger.left, finger.top - 0.01, finger.right, width + 0.57)
    rect(cell, "GatPoly", -1.0, width + 0.23, finger.right, width + 0.57)
    rect(cell, "Cont", -0.86, width + 0.32, -0.70, width + 0.48)
    rect(cell, "Metal1", -1.5, width + 0.15, -0.55, width + 0.65)

    # Tap the well below the source strap
    block.pcell(cell, "ntap1", 0, -3.0, w="1u", l="1u")
    rect(cell, "Metal1", 0.08, -3.5, 0.92, -2.5)
    rect(cell, "Metal1", -3.2, -3.75, right + 0.3, -3.25)
    rect(cell, "NWell", -1.3, -4.3, max(right, 1.0) + 1.3, width + 1.3)

    device.exit(gate, -1.1, width + 0.4)
    device.exit(source, -2.1, -reach - 0.25)
    device.exit(drain, max(right - 0.3, 0.3), width + reach + 0.25)
    device.exit(body, -3.0, -3.5)
    return device


def mirrored(device, name):
    """A device mirrored left to right, with its exits."""
    wrapper = block.device(name)
    wrapper.cell.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(0, 0))))
    wrapper.exits = [(net, -x, y) for net, x, y in device.exits]
    return wrapper


def raised(device, top):
    """A device moved up until its top lies at top, so that its straps to the channel stay short."""
    lift = snap(top - device.cell.dbbox().top)
    wrapper = block.device(device.name + "_raised")
    wrapper.cell.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(pya.DVector(0, lift))))
    wrapper.exits = [(net, x, y + lift) for net, x, y in device.exits]
    return wrapper


def series_rhigh(name, segments, stripe, plus, minus):
    """rhigh of several straight stripes in series, joined head to head on Metal1, ends out on both sides."""
    device = block.device(name)
    cell = device.cell
    pitch = 0.8
    heads = []
    for index in range(segments):
        core = block.pcell(cell, "rhigh", index * pitch, 0, w="0.5u", l=f"{stripe}u", b="0", ps="0.18u")
        bottom, top = sorted(block.boxes(core, "Metal1", 2), key=lambda box: box.bottom)
        heads.append((bottom.moved(pya.DVector(index * pitch, 0)), top.moved(pya.DVector(index * pitch, 0))))

    # Join neighbouring stripes alternately at the top and the bottom
    for index in range(segments - 1):
        first, second = heads[index][(index + 1) % 2], heads[index + 1][(index + 1) % 2]
        rect(cell, "Metal1", first.left, first.bottom, second.right, first.top)

    # Bring the free ends out beside the stripes
    start = heads[0][0]
    rect(cell, "Metal1", -1.3, start.bottom, start.right, start.top)
    device.exit(plus, -1.05, start.center().y)
    end = heads[-1][segments % 2]
    rect(cell, "Metal1", end.left, end.bottom, end.right + 1.3, end.top)
    device.exit(minus, end.right + 1.05, end.center().y)
    return device


def hold_group():
    """Sampling switch, hold capacitor and follower, with held joined through the top plate.

    The group is drawn with the switch on the left, and the hold row places it mirrored.
    """
    group = block.device("hold")
    cell = group.cell
    side = 36.5
    middle = side / 2

    # Place the capacitor and bring its bottom plate out below
    block.pcell(cell, "cmim", 0, 0, w=f"{side}u", l=f"{side}u")
    rect(cell, "Metal5", 0.5, -2.6, 1.5, 0)
    block.via_stack(cell, 1.0, -2.1, "Metal3", "Metal5")
    group.exits.append(("vss", 1.0, -2.1))

    # Take the top plate out at both side edges through TopVia1
    for direction in (-1, 1):
        edge = 0 if direction < 0 else side
        tab = edge + direction * 2.6
        rect(cell, "TopMetal1", edge - direction * 1.0, middle - 1.0, edge + direction * 3.6, middle + 1.0)
        rect(cell, "TopVia1", tab - 0.21, middle - 0.21, tab + 0.21, middle + 0.21)
        rect(cell, "Metal5", tab - 0.5, middle - 0.5, tab + 0.5, middle + 0.5)
        block.via_stack(cell, tab, middle, "Metal4", "Metal5")

    # Put the switch left of the capacitor with its drain level with the tab
    switch = block.mos("xm_sw", "nmosHV", "4u", "0.45u", 1, "held", "gate", "shp")
    switch_x = -5.4
    drain_x, drain_y = [(x, y) for net, x, y in switch.exits if net == "held"][0]
    place(group, switch, switch_x, middle - drain_y, skip={"held"})

    # Put the follower right of the capacitor with its gate level with the tab
    follower = block.mos("xm_fol", "pmosHV", "100u", "1u", 10, "vss", "held", "follow")
    follower_x = side + 7.5
    gate_x, gate_y = [(x, y) for net, x, y in follower.exits if net == "held"][0]
    place(group, follower, follower_x, middle - gate_y, skip={"held"})

    # Run each held stub on Metal4 between vss shields, which leave by the tab's column
    for near, tab in ((switch_x + drain_x, -2.6), (follower_x + gate_x, side + 2.6)):
        block.via_stack(cell, near, middle, "Metal3", "Metal4")
        low, high = min(near, tab), max(near, tab)
        rect(cell, "Metal4", low - PAD / 2, middle - 0.25, high + PAD / 2, middle + 0.25)
        for offset in (-1.2, 1.2):
            rect(cell, "Metal4", low - 0.3, middle + offset - 0.25, high + 0.3, middle + offset + 0.25)
            block.via_stack(cell, tab, middle + offset, "Metal3", "Metal4")
            group.exits.append(("vss", tab, middle + offset))
    return group


# Tops of the small devices in the logic and boost rows, just under the row's tallest device
LOGIC_TOP = 25.0
BOOST_TOP = 29.0

# Placement table, bottom row first; each row's nets leave upwards to the channel above it
ROWS = [
    [
        block.mos("xm_ref", "nmosHV", "2u", "2u", 1, "mirror", "vbn", "vss"),
        block.mos("xm_mdio", "pmosHV", "20u", "2u", 2, "mirror", "mirror", "vdd"),
        block.mos("xm_msrc", "pmosHV", "180u", "2u", 18, "follow", "mirror", "vdd"),
        pmos_body("xm_out", "10u", "0.45u", "out", "late_b", "follow", "vdd"),
        block.substrate_tap("tap_output"),
        mirrored(hold_group(), "hold_mirrored"),
    ],
    [
        series_rhigh("xr_logic_top", 1, 15, "vdd", "vdd_logic"),
        series_rhigh("xr_logic_bottom", 8, 25, "vdd_logic", "vss"),
        raised(block.mos("xm_d1n", "nmosHV", "1u", "2u", 1, "delay_a", "hold", "vss"), LOGIC_TOP),
        raised(block.mos("xm_d1p", "pmosHV", "2u", "0.45u", 1, "delay_a", "hold", "vdd_logic"), LOGIC_TOP),
        block.capacitor("xc_d1", "10u", "delay_a", "vss"),
        raised(block.mos("xm_d2n", "nmosHV", "1u", "0.45u", 1, "delay_b", "delay_a", "vss"), LOGIC_TOP),
        raised(block.mos("xm_d2p", "pmosHV", "2u", "0.45u", 1, "delay_b", "delay_a", "vdd_logic"), LOGIC_TOP),
        raised(block.mos("xm_l2n", "nmosHV", "2u", "0.45u", 1, "late_x", "delay_b", "vss"), LOGIC_TOP),
        raised(block.mos("xm_l1n", "nmosHV", "2u", "0.45u", 1, "late_b", "hold", "late_x"), LOGIC_TOP),
        raised(block.mos("xm_l1p", "pmosHV", "2u", "0.45u", 1, "late_b", "hold", "vdd_logic"), LOGIC_TOP),
        raised(block.mos("xm_l2p", "pmosHV", "2u", "0.45u", 1, "late_b", "delay_b", "vdd_logic"), LOGIC_TOP),
        raised(block.mos("xm_l3n", "nmosHV", "2u", "0.45u", 1, "late", "late_b", "vss"), LOGIC_TOP),
        raised(block.mos("xm_l3p", "pmosHV", "2u", "0.45u", 1, "late", "late_b", "vdd_logic"), LOGIC_TOP),
        series_rhigh("xr_strobe_bottom", 8, 25, "vss", "strobe_in"),
        series_rhigh("xr_strobe_top", 1, 15, "strobe_in", "strobe"),
        raised(block.mos("xm_s1n", "nmosHV", "1u", "0.45u", 1, "strobe_b", "strobe_in", "vss"), LOGIC_TOP),
        raised(block.mos("xm_s1p", "pmosHV", "2u", "0.45u", 1, "strobe_b", "strobe_in", "vdd_logic"), LOGIC_TOP),
        raised(block.mos("xm_t1p", "pmosHV", "4u", "0.45u", 1, "track_x", "strobe_in", "vdd_logic"), LOGIC_TOP),
        raised(pmos_body("xm_t2p", "4u", "0.45u", "track", "hold", "track_x", "vdd_logic"), LOGIC_TOP),
        raised(block.mos("xm_t1n", "nmosHV", "1u", "0.45u", 1, "track", "strobe_in", "vss"), LOGIC_TOP),
        raised(block.mos("xm_t2n", "nmosHV", "1u", "0.45u", 1, "track", "hold", "vss"), LOGIC_TOP),
        raised(block.mos("xm_s2n", "nmosHV", "0.5u", "1u", 1, "hold", "strobe_b", "vss"), LOGIC_TOP),
        raised(block.mos("xm_s2p", "pmosHV", "4u", "0.45u", 1, "hold", "strobe_b", "vdd_logic"), LOGIC_TOP),
        block.substrate_tap("tap_logic"),
    ],
    [
        block.mos("xm_logic_cap", "nmosHV", "100u", "20u", 5, "vss", "vdd_logic", "vss"),
        block.substrate_tap("tap_boost"),
        block.capacitor("xc_boost", "26u", "boost_top", "boost_bot"),
        raised(block.mos("xm_bot", "nmosHV", "6u", "0.45u", 1, "boost_bot", "late", "vss"), BOOST_TOP),
        # The well of xm_top belongs on boost_top, so its drain is drawn as the strapped source
        raised(block.mos("xm_top", "pmosHV", "2u", "1u", 1, "vdd_logic", "gate", "boost_top"), BOOST_TOP),
        raised(block.mos("xm_goff", "nmosHV", "12u", "1u", 1, "gate_x", "hold", "vss"), BOOST_TOP),
        raised(block.mos("xm_gcas", "nmosHV", "6u", "0.45u", 1, "gate", "vdd_logic", "gate_x"), BOOST_TOP),
        raised(block.mos("xm_in", "nmosHV", "2u", "0.45u", 1, "boost_bot", "gate", "shp"), BOOST_TOP),
        raised(block.mos("xm_pass", "pmosHV", "2u", "0.45u", 1, "gate", "pass_g", "boost_top"), BOOST_TOP),
        raised(block.mos("xm_pgt", "pmosHV", "1u", "1u", 1, "pass_g", "gate", "boost_top"), BOOST_TOP),
        raised(pmos_body("xm_pgp", "1u", "0.45u", "pass_g", "track", "vdd_logic", "boost_top"), BOOST_TOP),
        raised(block.mos("xm_pgn", "nmosHV", "2u", "0.45u", 1, "pass_g", "track", "boost_bot"), BOOST_TOP),
    ],
]

# Metal4 tracks of each row's channel, counted up from the row. The switch gate takes the top
# track of the hold row with vss below it, so that no other strap of the row crosses it. In the
# boost row pass_g lies next to the row under vss, and track lies at the top, because a falling
# track enable coupled into pass_g keeps xm_pass open at hold start and makes the pedestal
# change with the level.
TRACKS = [
    {"shp": 0, "follow": 1, "mirror": 2, "vbn": 3, "vdd": 4, "late_b": 5, "out": 6, "vss": 7, "gate": 8},
    {"vdd": 0, "vdd_logic": 1, "strobe": 2, "strobe_in": 3, "vss": 4, "strobe_b": 5, "hold": 6, "delay_a": 7,
     "delay_b": 8, "late_x": 9, "late_b": 10, "late": 11, "track_x": 12, "track": 13},
    {"pass_g": 0, "vss": 1, "boost_top": 2, "gate": 3, "boost_bot": 4, "shp": 5, "gate_x": 6, "late": 7, "hold": 8,
     "vdd_logic": 9, "track": 10},
]

# Keep an empty lane beside the switch gate
block.route(ROWS, TRACKS, quiet={"gate"})

# Label vbp on a stub of its own right of the lanes, because the block leaves it unused
box = block.top.dbbox()
rect(block.top, "Metal5", box.right + 2.0, 0, box.right + 2.6, 2.0)
label = pya.DText("vbp", pya.DTrans(pya.DVector(box.right + 2.3, 1.0)))
block.top.shapes(block.layout.layer(*METAL5_TEXT)).insert(label)

block.write()
