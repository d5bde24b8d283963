# Klostrip preamplifier layout

import os
import pya

GRID = 0.005
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "PolyRes": (128, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
METAL5_TEXT = (67, 25)

PORTS = ["in", "pout", "pref", "range_hi", "trim0", "trim1", "trim2", "vbn", "vbp", "vcas", "vdd", "vss"]

TRACK_WIDTH = 0.5
TRACK_PITCH = 1.0
LANE_WIDTH = 0.6
LANE_PITCH = 1.3
STRAP_WIDTH = 0.4
PAD = 0.5

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("preamp")
library = pya.Library.library_by_name("SG13_dev", "sg13g2") or pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("KLayout has no SG13_dev library; set KLAYOUT_PATH to the kit's klayout folder")


def snap(value):
    return round(value / GRID) * GRID


def layer(name):
    return layout.layer(*LAYERS[name])


def rect(cell, name, x0, y0, x1, y1):
    box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(layer(name)).insert(box)


def via_stack(cell, x, y, bottom, upper):
    """Cuts and pads from metal bottom up to metal upper, centred on (x, y)."""
    first, last = METALS.index(bottom), METALS.index(upper)
    for level in range(first, last + 1):
        rect(cell, METALS[level], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for level in range(first, last):
        rect(cell, CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pcell(cell, device, x, y, **params):
    """Place one kit PCell and return its variant cell."""
    declaration = library.layout().pcell_declaration(device)
    values = {}
    for parameter in declaration.get_parameters():
        if parameter.name in params:
            values[parameter.name] = params[parameter.name]
    variant = layout.add_pcell_variant(library, declaration.id(), values)
    cell.insert(pya.DCellInstArray(variant, pya.DTrans(pya.DVector(x, y))))
    return layout.cell(variant)


def boxes(cell, name, purpose=0):
    index = layout.find_layer(LAYERS[name][0], purpose)
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: (box.left, box.bottom))


class Device:
    """A wrapper cell around one PCell with its straps, and the points where its nets leave on Metal3."""

    def __init__(self, name):
        self.name = name
        self.cell = layout.create_cell("dev_" + name)
        self.exits = []

    def exit(self, net, x, y, bottom="Metal1"):
        via_stack(self.cell, x, y, bottom, "Metal3")
        self.exits.append((net, x, y))


def mos(name, kind, w, l, ng, drain, gate, source):
    """nmosHV or pmosHV: sources strapped below, drains above, gates joined by poly and contacted on the left.

    Taps run in a row below the device, and above it too where its fingers are long, so that every
    part of the active area lies within the latch-up distance of a tie. A PMOS's well is tied to its
    source, as the schematic asks; an NMOS's taps go to vss.
    """
    device = Device(name)
    cell = device.cell
    core = pcell(cell, kind, 0, 0, w=w, l=l, ng=ng)
    stripes = boxes(core, "Metal1")
    fingers = boxes(core, "GatPoly")
    width = boxes(core, "Activ")[0].top
    right = max(stripes[-1].right, 0.6)
    reach = 0.9

    # Strap sources below and drains above
    for index, stripe in enumerate(stripes):
        if index % 2 == 0:
            rect(cell, "Metal1", stripe.left, -reach, stripe.right, 0)
        else:
            rect(cell, "Metal1", stripe.left, width, stripe.right, width + reach)
    rect(cell, "Metal1", -3.2, -reach - 0.5, right + 0.3, -reach)
    rect(cell, "Metal1", -0.3, width + reach, right + 0.3, width + reach + 0.5)

    # Join the gates and contact them left of the active area
    for finger in fingers:
        rect(cell, "GatPoly", finger.left, finger.top - 0.01, finger.right, width + 0.57)
    rect(cell, "GatPoly", -1.0, width + 0.23, fingers[-1].right, width + 0.57)
    rect(cell, "Cont", -0.86, width + 0.32, -0.70, width + 0.48)
    rect(cell, "Metal1", -1.5, width + 0.15, -0.55, width + 0.65)

    device.exit(gate, -1.1, width + 0.4)
    device.exit(source, -2.1, -reach - 0.25)
    device.exit(drain, max(right - 0.3, 0.3), width + reach + 0.25)

    # Rows of taps
    tap = "ntap1" if kind == "pmosHV" else "ptap1"
    count = int(right // 14.0) + 1
    step = (right - 1.0) / max(count - 1, 1)
    levels = [(-3.0, -3.5)]
    if width > 8.0:
        levels.append((width + 2.0, width + 3.5))
    for tap_bottom, bar in levels:
        for index in range(count):
            x = snap(index * step)
            pcell(cell, tap, x, tap_bottom, w="1u", l="1u")
            rect(cell, "Metal1", x + 0.08, min(bar, tap_bottom + 0.5), x + 0.92, max(bar, tap_bottom + 0.5))
        rect(cell, "Metal1", -3.2, bar - 0.25, right + 0.3, bar + 0.25)
    if len(levels) > 1:
        rect(cell, "Metal2", -3.2, -3.5 - 0.25, -2.8, width + 3.5 + 0.25)
        for _, bar in levels:
            rect(cell, "Via1", -3.095, bar - 0.095, -2.905, bar + 0.095)
    if kind == "pmosHV":
        rect(cell, "Metal1", -3.2, -3.75, -2.7, -reach)
        high = levels[-1][0] + 1.0 if len(levels) > 1 else width
        rect(cell, "NWell", -1.3, -4.3, max(right, (count - 1) * step + 1.0) + 1.3, high + 1.3)
    else:
        device.exit("vss", -3.0, -3.5)
    return device


def resistor(name, kind, w, l, bends, plus, minus):
    """rppd or rhigh folded by the PCell, both heads brought out on Metal1 tabs."""
    device = Device(name)
    cell = device.cell
    core = pcell(cell, kind, 0, 0, w=w, l=l, b=str(bends), ps="0.18u")
    heads = boxes(core, "Metal1", 2)
    top = max(box.top for box in boxes(core, "PolyRes"))
    for net, head in zip((plus, minus), heads):
        half = min(0.3, head.width() / 2)
        x = head.center().x
        if head.width() > 3:
            x = head.right - 1.0 if head.center().y > top / 2 else head.left + 1.0
        if head.center().y > top / 2:
            rect(cell, "Metal1", x - half, head.bottom, x + half, head.top + 1.4)
            device.exit(net, x, head.top + 1.1)
        else:
            rect(cell, "Metal1", x - half, head.bottom - 1.4, x + half, head.top)
            device.exit(net, x, head.bottom - 1.1)
    return device


def capacitor(name, side, top_plate, bottom_plate):
    """cmim with its bottom plate brought out below on Metal5 and its top plate above on TopMetal1."""
    device = Device(name)
    cell = device.cell
    pcell(cell, "cmim", 0, 0, w=side, l=side)
    size = float(side.rstrip("u"))

    # Bottom plate tab
    rect(cell, "Metal5", 0.5, -2.6, 1.5, 0)
    via_stack(cell, 1.0, -2.1, "Metal3", "Metal5")
    device.exits.append((bottom_plate, 1.0, -2.1))

    # Top plate tab through TopVia1
    x = size - 1.5
    rect(cell, "TopMetal1", x - 1.0, size - 1.0, x + 1.0, size + 3.6)
    rect(cell, "TopVia1", x - 0.21, size + 2.39, x + 0.21, size + 2.81)
    rect(cell, "Metal5", x - 0.5, size + 2.1, x + 0.5, size + 3.1)
    via_stack(cell, x, size + 2.6, "Metal3", "Metal5")
    device.exits.append((top_plate, x, size + 2.6))
    return device


def substrate_tap(name, net="vss"):
    device = Device(name)
    pcell(device.cell, "ptap1", 0, 0, w="1u", l="1u")
    device.exit(net, 0.5, 0.5)
    return device


def input_row(name):
    """Eight input fingers and the replica finger in one row, bases and collectors joined on wide Metal1."""
    device = Device(name)
    cell = device.cell
    pitch = 24.0
    for index in range(9):
        x = index * pitch
        pcell(cell, "npn13G2", x, 0, Nx=10)
        device.exit("vss", x + 2.0, 0, "Metal2")
        if index < 8:
            rect(cell, "Metal1", x + 8.0, -5.0, x + 9.0, -1.02)
            rect(cell, "Metal1", x + 8.0, 1.02, x + 9.0, 4.5)
        else:
            rect(cell, "Metal1", x + 6.0, -5.0, x + 7.0, -1.02)
            rect(cell, "Metal1", x + 10.0, 1.02, x + 11.0, 5.0)
            device.exit("replica_in", x + 6.5, -4.6)
            device.exit("replica_in_c", x + 10.5, 4.6)

    # Join the main bases and collectors
    rect(cell, "Metal1", 8.0, -7.0, 7 * pitch + 9.0, -5.0)
    rect(cell, "Metal1", 8.0, 4.5, 7 * pitch + 9.0, 5.5)
    for index in range(8):
        device.exit("in", index * pitch + 14.0, -6.0)
    device.exit("coll", 3 * pitch + 16.0, 5.0)
    return device


def res(name, kind, width, stripe, bends, plus, minus):
    return resistor(name, kind, f"{width}u", f"{stripe}u", bends, plus, minus)


# Placement table, bottom row first; each row's nets leave upwards to the channel above it
ROWS = [
    [
        substrate_tap("tap_input_left"),
        input_row("input"),
        substrate_tap("tap_input_right"),
    ],
    [
        res("r_fb_seg0", "rppd", 1, 10.905, 1, "pfb", "fb_a"),
        mos("m_fb_trim0", "nmosHV", "4u", "0.45u", 1, "pfb", "trim0_b", "fb_a"),
        res("r_fb_seg1", "rppd", 1, 22.585, 1, "fb_a", "fb_b"),
        mos("m_fb_trim1", "nmosHV", "4u", "0.45u", 1, "fb_a", "trim1_b", "fb_b"),
        res("r_fb_seg2", "rppd", 1, 30.205, 2, "fb_b", "fb_c"),
        mos("m_fb_trim2", "nmosHV", "4u", "0.45u", 1, "fb_b", "trim2_b", "fb_c"),
        res("r_fb_base", "rppd", 0.5, 29.02, 4, "fb_c", "in"),
        capacitor("c_fb", "25.8u", "pfb", "in"),
        res("r_fb_low_seg0", "rppd", 1, 7.015, 1, "pfb", "fbl_a"),
        mos("m_fb_low_trim0", "nmosHV", "4u", "0.45u", 1, "pfb", "trim0_b", "fbl_a"),
        res("r_fb_low_seg1", "rppd", 1, 14.8, 1, "fbl_a", "fbl_b"),
        mos("m_fb_low_trim1", "nmosHV", "4u", "0.45u", 1, "fbl_a", "trim1_b", "fbl_b"),
        res("r_fb_low_seg2", "rppd", 1, 30.37, 1, "fbl_b", "fbl_c"),
        mos("m_fb_low_trim2", "nmosHV", "4u", "0.45u", 1, "fbl_b", "trim2_b", "fbl_c"),
        res("r_fb_low_base", "rppd", 0.5, 23.985, 3, "fbl_c", "fb_low"),
        capacitor("c_fb_low", "31.6u", "pfb", "fb_low"),
        mos("m_fb_switch", "nmosHV", "20u", "0.45u", 2, "fb_low", "range_lo", "in"),
        mos("m_hz_switch", "nmosHV", "20u", "0.45u", 2, "hz_low", "range_lo", "vss"),
        capacitor("c_hz_low", "30u", "hz", "hz_low"),
        mos("m_trim2_n", "nmosHV", "1u", "0.45u", 1, "trim2_b", "trim2_in", "vss"),
        mos("m_trim2_p", "pmosHV", "2u", "0.45u", 1, "trim2_b", "trim2_in", "switch_supply"),
        substrate_tap("tap_feedback"),
    ],
    [
        mos("m_cas", "nmosHV", "384u", "1u", 16, "hz", "vcas", "coll"),
        mos("m_follower", "nmosHV", "192u", "0.45u", 16, "vdd", "hz", "pfb"),
        mos("m_clamp", "nmosHV", "240u", "1u", 10, "vdd", "gclamp", "pfb"),
        mos("m_replica_cas", "nmosHV", "48u", "1u", 2, "replica_hz", "replica_vcas_filtered", "replica_in_c"),
        mos("c_replica_vcas", "nmosHV", "40u", "4.8u", 2, "vss", "replica_vcas_filtered", "vss"),
        mos("m_replica_follower", "nmosHV", "24u", "0.45u", 2, "vdd", "replica_hz", "replica_pfb"),
        mos("m_clamp_diode", "nmosHV", "24u", "1u", 1, "gclamp", "gclamp", "clamp_src"),
        mos("m_clamp_sink", "nmosHV", "4u", "2u", 2, "clamp_src", "vbn", "vss"),
        mos("m_cascode_sink", "nmosHV", "2u", "2u", 1, "pcas", "vbn", "vss"),
        mos("m_range_n", "nmosHV", "1u", "0.45u", 1, "range_lo", "range_in", "vss"),
        mos("m_range_p", "pmosHV", "2u", "0.45u", 1, "range_lo", "range_in", "switch_supply"),
        res("r_range_in_top", "rhigh", 0.5, 4.695, 3, "range_hi", "range_in"),
        res("r_range_in_bottom", "rhigh", 0.5, 18.78, 7, "range_in", "vss"),
        res("r_range_supply_top", "rhigh", 0.5, 4.695, 3, "vdd", "switch_supply"),
        res("r_range_supply_bottom", "rhigh", 0.5, 18.78, 7, "switch_supply", "vss"),
        mos("m_clamp_source", "pmosHV", "4u", "2u", 1, "gclamp", "vbp", "vdd"),
        mos("m_cascode_diode", "pmosHV", "4u", "1u", 1, "pcas", "pcas", "cas_src"),
        capacitor("c_hz", "20u", "hz", "vss"),
        substrate_tap("tap_nmos"),
    ],
    [
        mos("m_load", "pmosHV", "800u", "2u", 40, "load_drain", "vbp", "load_src"),
        mos("m_load_cas", "pmosHV", "400u", "1u", 20, "hz", "pcas", "load_drain"),
        mos("m_replica_load", "pmosHV", "100u", "2u", 5, "replica_load_drain", "vbp", "replica_load_src"),
        mos("m_replica_load_cas", "pmosHV", "50u", "1u", 3, "replica_hz", "replica_cas_gate", "replica_load_drain"),
        res("r_trim0_top", "rhigh", 0.5, 4.695, 3, "trim0", "trim0_in"),
        res("r_trim0_bottom", "rhigh", 0.5, 18.78, 7, "trim0_in", "vss"),
        mos("m_trim0_n", "nmosHV", "1u", "0.45u", 1, "trim0_b", "trim0_in", "vss"),
        mos("m_trim0_p", "pmosHV", "2u", "0.45u", 1, "trim0_b", "trim0_in", "switch_supply"),
        mos("m_trim1_n", "nmosHV", "1u", "0.45u", 1, "trim1_b", "trim1_in", "vss"),
        mos("m_trim1_p", "pmosHV", "2u", "0.45u", 1, "trim1_b", "trim1_in", "switch_supply"),
        res("r_trim2_top", "rhigh", 0.5, 4.695, 3, "trim2", "trim2_in"),
        res("r_trim2_bottom", "rhigh", 0.5, 18.78, 7, "trim2_in", "vss"),
    ],
    [
        mos("m_out_follower", "pmosHV", "40u", "1u", 4, "vss", "pfb", "pout"),
        mos("m_out_source_cas", "pmosHV", "20u", "1u", 1, "pout", "pcas", "out_source"),
        mos("m_out_source", "pmosHV", "20u", "2u", 5, "out_source", "vbp", "vdd"),
        mos("m_ref_source", "pmosHV", "20u", "2u", 5, "ref_source", "vbp", "vdd"),
        mos("m_ref_source_cas", "pmosHV", "20u", "1u", 1, "pref", "pcas", "ref_source"),
        mos("m_ref_follower", "pmosHV", "40u", "1u", 4, "vss", "replica_filtered", "pref"),
        res("r_load", "rppd", 8, 5, 0, "vdd", "load_src"),
        res("r_replica_load", "rppd", 1, 1.89, 1, "vdd", "replica_load_src"),
        res("r_replica_cas_gate", "rhigh", 0.5, 18.78, 7, "pcas", "replica_cas_gate"),
        res("r_filter", "rhigh", 0.5, 18.78, 7, "replica_pfb", "replica_filtered"),
        res("r_clamp_drop", "rppd", 1, 23.05, 3, "replica_pfb", "clamp_src"),
        res("r_follower_sink", "rppd", 8, 8.77, 7, "pfb", "vss"),
        res("r_replica_follower_sink", "rppd", 1, 15.39, 7, "replica_pfb", "vss"),
        res("r_trim1_top", "rhigh", 0.5, 4.695, 3, "trim1", "trim1_in"),
        res("r_trim1_bottom", "rhigh", 0.5, 18.78, 7, "trim1_in", "vss"),
        substrate_tap("tap_followers"),
    ],
    [
        res("r_replica_fb_seg0", "rppd", 1, 36.305, 4, "replica_pfb", "replica_fb_a"),
        mos("m_replica_fb_trim0", "nmosHV", "1u", "0.45u", 1, "replica_pfb", "trim0_b", "replica_fb_a"),
        res("r_replica_fb_seg1", "rppd", 1, 40.36, 8, "replica_fb_a", "replica_fb_b"),
        mos("m_replica_fb_trim1", "nmosHV", "1u", "0.45u", 1, "replica_fb_a", "trim1_b", "replica_fb_b"),
        res("r_replica_fb_seg2", "rppd", 1, 40.31, 17, "replica_fb_b", "replica_fb_c"),
        mos("m_replica_fb_trim2", "nmosHV", "1u", "0.45u", 1, "replica_fb_b", "trim2_b", "replica_fb_c"),
        res("r_replica_fb_base", "rppd", 0.5, 40.47, 28, "replica_fb_c", "replica_in"),
        capacitor("c_replica_fb", "12u", "replica_pfb", "replica_in"),
        res("r_replica_fb_low_seg0", "rppd", 1, 40.59, 2, "replica_pfb", "replica_fbl_a"),
        mos("m_replica_fb_low_trim0", "nmosHV", "1u", "0.45u", 1, "replica_pfb", "trim0_b", "replica_fbl_a"),
        res("r_replica_fb_low_seg1", "rppd", 1, 40.425, 5, "replica_fbl_a", "replica_fbl_b"),
        mos("m_replica_fb_low_trim1", "nmosHV", "1u", "0.45u", 1, "replica_fbl_a", "trim1_b", "replica_fbl_b"),
        res("r_replica_fb_low_seg2", "rppd", 1, 40.33, 11, "replica_fbl_b", "replica_fbl_c"),
        mos("m_replica_fb_low_trim2", "nmosHV", "1u", "0.45u", 1, "replica_fbl_b", "trim2_b", "replica_fbl_c"),
        res("r_replica_fb_low_base", "rppd", 0.5, 41.13, 18, "replica_fbl_c", "replica_fb_low"),
        mos("m_replica_fb_switch", "nmosHV", "2u", "0.45u", 1, "replica_fb_low", "range_lo", "replica_in"),
        res("r_replica_vcas", "rppd", 0.5, 40, 20, "vcas", "replica_vcas_filtered"),
        res("r_cascode_drop", "rppd", 1, 37.49, 6, "vdd", "cas_src"),
        substrate_tap("tap_resistors"),
    ],
    # The PMOS capacitors keep their fingers under 36 um, so that every part of the well lies
    # within 20 um of a tap row (LU.a)
    [
        mos("c_vcas", "nmosHV", "160u", "8.2u", 4, "vss", "vcas", "vss"),
        mos("c_gclamp", "nmosHV", "80u", "10.5u", 2, "vss", "gclamp", "vss"),
        mos("c_replica_hz", "nmosHV", "80u", "4.8u", 2, "vss", "replica_hz", "vss"),
        mos("c_replica_in", "pmosHV", "238u", "4.55u", 7, "vdd", "replica_in", "vdd"),
        mos("c_filter", "pmosHV", "170u", "7.72u", 5, "vdd", "replica_filtered", "vdd"),
        mos("c_pcas", "pmosHV", "68u", "12u", 2, "vdd", "pcas", "vdd"),
        mos("c_replica_cas_gate", "pmosHV", "68u", "5.3u", 2, "vdd", "replica_cas_gate", "vdd"),
    ],
]

DEVICE_GAP = 3.0
CHANNEL_MARGIN = 1.5


def overlaps(first, second, space):
    return (first[0] < second[2] + space and second[0] < first[2] + space and
            first[1] < second[3] + space and second[1] < first[3] + space)


# Line each row up from the left
rows = []
for row in ROWS:
    x = 0.0
    extents = [device.cell.dbbox() for device in row]
    shift = -min(box.bottom for box in extents)
    placed, exits = [], []
    for device, extent in zip(row, extents):
        offset_x = snap(x - extent.left)
        placed.append((device, offset_x))
        for net, exit_x, exit_y in device.exits:
            exits.append((net, snap(exit_x + offset_x), exit_y + shift, device.name))
        x += extent.width() + DEVICE_GAP
    rows.append({"placed": placed, "exits": exits, "shift": shift, "height": max(box.top for box in extents) + shift,
                 "right": x})

# Check that no two nets' Metal3 exits of a row touch
for row in rows:
    exits = row["exits"]
    for first in range(len(exits)):
        for second in range(first + 1, len(exits)):
            net_a, xa, ya, name_a = exits[first]
            net_b, xb, yb, name_b = exits[second]
            if net_a != net_b and abs(xa - xb) < PAD + 0.25:
                raise RuntimeError(f"exits of {name_a} ({net_a}) and {name_b} ({net_b}) collide at x {xa}")

# The input keeps an empty track and lane beside it, because its coupling to pfb adds to Cf
QUIET = {"in"}

# Nets in more than one row, and the ports, run on a Metal5 lane right of the rows
row_nets = [{net for net, *_ in row["exits"]} for row in rows]
lane_nets = sorted({net for nets in row_nets for net in nets if sum(net in other for other in row_nets) > 1} | set(PORTS))
lane_left = max(row["right"] for row in rows) + 3.0
lane_order = [net for net in lane_nets if net not in QUIET] + [None] + [net for net in lane_nets if net in QUIET]
lane_x = {net: snap(lane_left + index * LANE_PITCH) for index, net in enumerate(lane_order) if net}

# Metal4 tracks of each row's channel, counted up from the row. The input's neighbour
# track stays empty, and nets that share a track must leave a gap between them.
TRACKS = [
    {"in": 0, "vss": 2, "coll": 3, "replica_in": 4, "replica_in_c": 5},
    {"in": 0, "pfb": 2, "fb_a": 3, "fb_c": 3, "fb_low": 3, "fbl_a": 3, "fbl_c": 3, "hz": 3, "hz_low": 3,
     "vss": 4, "trim0_b": 5, "fb_b": 6, "fbl_b": 6, "range_lo": 6, "trim1_b": 7, "trim2_b": 8, "trim2_in": 9,
     "switch_supply": 10},
    {"vss": 0, "coll": 1, "vcas": 2, "hz": 3, "pfb": 4, "vdd": 5, "gclamp": 6, "replica_in_c": 7,
     "replica_vcas_filtered": 8, "replica_hz": 9, "replica_pfb": 10, "clamp_src": 11, "vbn": 12, "pcas": 13,
     "range_in": 14, "vbp": 14, "range_lo": 15, "switch_supply": 16, "range_hi": 17, "cas_src": 18},
    {"load_src": 0, "vbp": 1, "hz": 2, "load_drain": 2, "pcas": 3, "replica_load_src": 4, "replica_hz": 5,
     "replica_load_drain": 5, "replica_cas_gate": 6, "trim0": 7, "trim0_in": 8, "trim1_in": 8, "vss": 9,
     "trim0_b": 10, "switch_supply": 11, "trim1_b": 12, "trim2": 13, "trim2_in": 14},
    {"pout": 0, "pfb": 1, "vss": 2, "out_source": 3, "pref": 3, "ref_source": 3, "pcas": 4, "vdd": 5, "vbp": 6,
     "replica_filtered": 7, "load_src": 8, "replica_load_src": 9, "replica_cas_gate": 10, "replica_pfb": 11,
     "clamp_src": 12, "trim1": 13, "trim1_in": 14},
    {"replica_pfb": 0, "replica_fb_a": 1, "replica_fb_c": 1, "replica_in": 1, "vss": 2, "trim0_b": 3,
     "replica_fb_b": 4, "replica_fb_low": 4, "replica_fbl_a": 4, "replica_fbl_c": 4, "vcas": 4, "trim1_b": 5,
     "trim2_b": 6, "range_lo": 7, "replica_fbl_b": 7, "replica_vcas_filtered": 8, "vdd": 9, "cas_src": 10},
    {"vss": 0, "vcas": 1, "gclamp": 2, "replica_hz": 3, "vdd": 4, "replica_in": 5, "replica_filtered": 6,
     "pcas": 7, "replica_cas_gate": 8},
]

# Span each net's track from its first exit to its last, or to its lane
for row, track in zip(rows, TRACKS):
    spans = {}
    for net, x, _, _ in row["exits"]:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        if net in lane_x:
            spans[net] = (spans[net][0], lane_x[net])
    if set(spans) != set(track):
        raise RuntimeError(f"row {rows.index(row)}: the track table lists {sorted(set(track) ^ set(spans))} wrongly")
    for first in spans:
        for second in spans:
            if first < second and track[first] == track[second]:
                (low_a, high_a), (low_b, high_b) = spans[first], spans[second]
                if low_a <= high_b + PAD + 0.6 and low_b <= high_a + PAD + 0.6:
                    raise RuntimeError(f"row {rows.index(row)}: {first} and {second} overlap on track {track[first]}")
    row["spans"], row["track"], row["tracks"] = spans, track, max(track.values()) + 1
    print(f"row {rows.index(row)}: {row['right']:.1f} um wide, {row['height']:.1f} um high, {row['tracks']} tracks")

# Stack rows and channels, then draw the instances, exits, tracks and lanes
bottom = 0.0
lane_span = {}
for row in rows:
    for device, offset_x in row["placed"]:
        top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(pya.DVector(offset_x, snap(bottom + row["shift"])))))
    channel = bottom + row["height"] + CHANNEL_MARGIN
    track_y = {net: snap(channel + 0.5 + index * TRACK_PITCH) for net, index in row["track"].items()}
    for net, x, y, _ in row["exits"]:
        y = snap(bottom + y)
        rect(top, "Metal3", x - STRAP_WIDTH / 2, y, x + STRAP_WIDTH / 2, track_y[net])
        via_stack(top, x, track_y[net], "Metal3", "Metal4")
    for net, (low, high) in row["spans"].items():
        rect(top, "Metal4", low - PAD / 2, track_y[net] - TRACK_WIDTH / 2, high + PAD / 2, track_y[net] + TRACK_WIDTH / 2)
        if net in lane_x:
            via_stack(top, lane_x[net], track_y[net], "Metal4", "Metal5")
            low_y, high_y = lane_span.get(net, (track_y[net], track_y[net]))
            lane_span[net] = (min(low_y, track_y[net]), max(high_y, track_y[net]))
    bottom = channel + 0.5 + row["tracks"] * TRACK_PITCH + CHANNEL_MARGIN

for net, (low, high) in lane_span.items():
    rect(top, "Metal5", lane_x[net] - LANE_WIDTH / 2, low - PAD / 2, lane_x[net] + LANE_WIDTH / 2, high + PAD / 2)

# Label the ports on their lanes
for net in PORTS:
    low, high = lane_span[net]
    top.shapes(layout.layer(*METAL5_TEXT)).insert(pya.DText(net, pya.DTrans(pya.DVector(lane_x[net], low))))

# Write the GDS
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/preamp.gds")
box = top.dbbox()
print(f"preamp: {box.width():.1f} um by {box.height():.1f} um, {box.width() * box.height():.0f} um2")
