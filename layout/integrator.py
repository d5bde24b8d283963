# Klostrip integrator layouts

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block  # noqa: E402


def straight_rppd(block, name, width, length, plus, minus):
    """Unbent rppd; the lower head's tab turns left, because both heads share one x."""
    device = block.device(name)
    cell = device.cell
    core = block.pcell(cell, "rppd", 0, 0, w=f"{width}u", l=f"{length}u", b="0", ps="0.18u")
    upper, lower = sorted(block.boxes(core, "Metal1", 2), key=lambda box: -box.center().y)
    x = upper.center().x
    block.rect(cell, "Metal1", x - 0.3, upper.bottom, x + 0.3, upper.top + 1.4)
    device.exit(plus, x, upper.top + 1.1)
    block.rect(cell, "Metal1", x - 0.3, lower.bottom - 1.4, x + 0.3, lower.top)
    block.rect(cell, "Metal1", x - 1.8, lower.bottom - 1.4, x + 0.3, lower.bottom - 0.8)
    device.exit(minus, x - 1.5, lower.bottom - 1.1)
    return device


def idle_ports(block, nets):
    """Labelled Metal5 stubs right of the lanes for ports that no device of the cell uses."""
    box = block.top.dbbox()
    text = block.layout.layer(67, 25)
    for index, net in enumerate(nets):
        x = box.right + 1.0 + index * 1.3
        block.rect(block.top, "Metal5", x - 0.3, box.bottom, x + 0.3, box.bottom + 2.0)
        block.top.shapes(text).insert(pya.DText(net, pya.DTrans(pya.DVector(x, box.bottom + 1.0))))


def input_pair(block, drain_p, drain_n, source_resistor):
    """The input pair in 20 um units, p n n p either side of the source resistor, with end dummies."""
    def unit(side, number):
        drain = drain_p if side == "p" else drain_n
        source = "sp" if side == "p" else "sn"
        gate = "inp" if side == "p" else "inn"
        return block.mos(f"m_in_{side}{number}", "pmosHV", "20u", "1u", 1, drain, gate, source, well="vdd")

    return [
        dummy(block, "m_in_dummy0", "pmosHV", "20u", "1u"),
        unit("p", 0), unit("n", 0), unit("n", 1), unit("p", 1),
        source_resistor,
        unit("p", 2), unit("n", 2), unit("n", 3), unit("p", 3),
        dummy(block, "m_in_dummy1", "pmosHV", "20u", "1u"),
    ]


def dummy(block, name, kind, w, l):
    """A unit with every terminal on its own supply, so that the end units of a group see a neighbour."""
    supply = "vdd" if kind == "pmosHV" else "vss"
    return block.mos(name, kind, w, l, 1, supply, supply, supply)


# First integrator
# Matched groups:
# input pair xm_in_p/xm_in_n, 20 um units p n n p, xr_s, p n n p, dummies at both ends, one centroid at xr_s
# sources xm_src_p/xm_src_n, 8 um halves in A B B A, dummies at both ends
# loads xr_l_p/xr_l_n, series halves in A B B A beside the sources
# trim capacitors xc_l_seg0..2 each beside its own switch xm_l_trim0..2, then xc_l_base
first = Block("integrator", ["inp", "inn", "outp", "outn", "trim0", "trim1", "trim2", "vbp", "vdd", "vss"])


def first_source(name, side):
    return first.mos(name, "pmosHV", "8u", "2u", 1, "sp" if side == "p" else "sn", "vbp", "vdd")


FIRST_ROWS = [
    [
        first.substrate_tap("tap_trim"),
        first.res("r_l_g0_top", "rhigh", 0.5, 4.695, 3, "trim0", "l_g0"),
        first.res("r_l_g0_bottom", "rhigh", 0.5, 18.78, 7, "l_g0", "vss"),
        first.res("r_l_g1_top", "rhigh", 0.5, 4.695, 3, "trim1", "l_g1"),
        first.res("r_l_g1_bottom", "rhigh", 0.5, 18.78, 7, "l_g1", "vss"),
        first.res("r_l_g2_top", "rhigh", 0.5, 4.695, 3, "trim2", "l_g2"),
        first.res("r_l_g2_bottom", "rhigh", 0.5, 18.78, 7, "l_g2", "vss"),
        first.capacitor("c_l_seg0", "7.6u", "outp", "l_s0"),
        first.mos("m_l_trim0", "nmosHV", "2.5u", "0.45u", 1, "l_s0", "l_g0", "outn"),
        first.capacitor("c_l_seg1", "11.22u", "outp", "l_s1"),
        first.mos("m_l_trim1", "nmosHV", "5u", "0.45u", 1, "l_s1", "l_g1", "outn"),
        first.capacitor("c_l_seg2", "15.48u", "outp", "l_s2"),
        first.mos("m_l_trim2", "nmosHV", "10u", "0.45u", 1, "l_s2", "l_g2", "outn"),
        first.capacitor("c_l_base", "7u", "outp", "outn"),
    ],
    input_pair(first, "outn", "outp", first.res("r_s", "rppd", 1, 17.865, 4, "sp", "sn")),
    [
        dummy(first, "m_src_dummy0", "pmosHV", "8u", "2u"),
        first_source("m_src_p0", "p"), first_source("m_src_n0", "n"),
        first_source("m_src_n1", "n"), first_source("m_src_p1", "p"),
        dummy(first, "m_src_dummy1", "pmosHV", "8u", "2u"),
        first.res("r_l_p0", "rppd", 1, 18.345, 2, "outp", "l_p_mid"),
        first.res("r_l_n0", "rppd", 1, 18.345, 2, "outn", "l_n_mid"),
        first.res("r_l_n1", "rppd", 1, 18.345, 2, "l_n_mid", "vss"),
        first.res("r_l_p1", "rppd", 1, 18.345, 2, "l_p_mid", "vss"),
        first.substrate_tap("tap_loads"),
    ],
]

# The outputs keep a track or a supply between them in every channel and a spare lane beside
# outp, because their coupling adds twice over to the integrating capacitance.
FIRST_TRACKS = [
    {"trim0": 0, "trim1": 1, "trim2": 2, "l_g0": 3, "l_g1": 4, "l_g2": 5, "vss": 6, "l_s0": 7, "l_s1": 7,
     "l_s2": 7, "outp": 8, "outn": 10},
    {"sp": 0, "inp": 1, "inn": 2, "sn": 3, "vdd": 4, "outn": 5, "outp": 7},
    {"vdd": 0, "vbp": 1, "sp": 2, "sn": 3, "outp": 4, "l_p_mid": 5, "vss": 6, "l_n_mid": 7, "outn": 8},
]

first.route(FIRST_ROWS, FIRST_TRACKS, quiet={"outp"})
idle_ports(first, ["vbn"])
first.write()


# Second integrator
# Matched groups:
# input pair xm_in_p/xm_in_n, 20 um units p n n p, xr_s, p n n p, dummies at both ends, one centroid at xr_s
# sources xm_src_p/xm_src_n, 16 um units in A B B A B A A B, dummies at both ends
# mirror xm_mir_in/xm_mir_out, 8 um units in A B B A B A A B, dummies at both ends
# mirror degeneration xr_mir_in/xr_mir_out, parallel halves in A B B A beside the mirror
second = Block("integrator_se", ["inp", "inn", "shp", "vbp", "vdd", "vss"])


def mirror_unit(name, side):
    drain, source = ("md", "mi") if side == "in" else ("shp", "mo")
    return second.mos(name, "nmosHV", "8u", "4u", 1, drain, "md", source)


def second_source(name, side):
    return second.mos(name, "pmosHV", "16u", "4u", 1, "sp" if side == "p" else "sn", "vbp", "vdd")


SECOND_ROWS = [
    [
        second.substrate_tap("tap_mirror"),
        dummy(second, "m_mir_dummy0", "nmosHV", "8u", "4u"),
        mirror_unit("m_mir_in0", "in"), mirror_unit("m_mir_out0", "out"),
        mirror_unit("m_mir_out1", "out"), mirror_unit("m_mir_in1", "in"),
        mirror_unit("m_mir_out2", "out"), mirror_unit("m_mir_in2", "in"),
        mirror_unit("m_mir_in3", "in"), mirror_unit("m_mir_out3", "out"),
        dummy(second, "m_mir_dummy1", "nmosHV", "8u", "4u"),
        straight_rppd(second, "r_mir_in0", 1, 28.5, "mi", "vss"),
        straight_rppd(second, "r_mir_out0", 1, 28.5, "mo", "vss"),
        straight_rppd(second, "r_mir_out1", 1, 28.5, "mo", "vss"),
        straight_rppd(second, "r_mir_in1", 1, 28.5, "mi", "vss"),
        second.res("r_l", "rppd", 1, 20.655, 2, "shp", "vss"),
    ],
    input_pair(second, "md", "shp", straight_rppd(second, "r_s", 1, 25.5, "sp", "sn")),
    [
        dummy(second, "m_src_dummy0", "pmosHV", "16u", "4u"),
        second_source("m_src_p0", "p"), second_source("m_src_n0", "n"),
        second_source("m_src_n1", "n"), second_source("m_src_p1", "p"),
        second_source("m_src_n2", "n"), second_source("m_src_p2", "p"),
        second_source("m_src_p3", "p"), second_source("m_src_n3", "n"),
        dummy(second, "m_src_dummy1", "pmosHV", "16u", "4u"),
        second.mos("m_base", "pmosHV", "19u", "2u", 1, "shp", "vbp", "vdd"),
    ],
]

SECOND_TRACKS = [
    {"vss": 0, "mi": 1, "mo": 2, "md": 3, "shp": 4},
    {"sp": 0, "inp": 1, "inn": 2, "sn": 3, "vdd": 4, "md": 5, "shp": 6},
    {"vdd": 0, "vbp": 1, "sp": 2, "sn": 3, "shp": 4},
]

second.route(SECOND_ROWS, SECOND_TRACKS)
idle_ports(second, ["trim0", "trim1", "trim2", "vbn"])
second.write()
