# Klostrip tail-cancellation layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block  # noqa: E402

PORTS = ["outn", "outp", "pout", "pref", "trim0", "trim1", "trim2", "vbn", "vbp", "vdd", "vss", "vtail"]

block = Block("tailcancel", PORTS)

# Matched groups
# Pair A: xq_a_p1..4 and xq_a_n1..4 in one row, ABBA BAAB.
# Pair B: xq_b_p1..4 and xq_b_n1..4 in one row, ABBA BAAB.
# Weight diodes: xq_d_p1..8 and xq_d_n1..8 in one row, ABBABAAB BAABABBA about the row's axis, dummies at both ends.
# Weight devices: xq_w_p1..8 and xq_w_n1..8 the same, in the row above, on the same axis.
# Resistors: xr_srca, xr_srcb, xr_ea, xr_eb and xr_l side by side in one row, sides alternating p n, n p, p n, n p, p n.
# Fold sources xm_srca_p/n and xm_srcb_p/n side by side, and the cascodes, spills and holds of each pair in mirrored order.
# Capacitors: the zero's (xc_za_*) and the filter's (xc_lb_*), each with its trim segments and switches side by side in a row of its own.


def npn(name, collector, base, emitter):
    """One npn13G2 with its base brought out below and its collector above, emitter on Metal2."""
    device = block.device(name)
    cell = device.cell
    block.pcell(cell, "npn13G2", 0, 0, Nx=1)
    block.rect(cell, "Metal1", -1.5, -1.26, -0.5, -1.02)
    block.rect(cell, "Metal1", -1.5, -2.5, -0.9, -1.02)
    block.rect(cell, "Metal1", 0.5, 1.01, 1.5, 1.25)
    block.rect(cell, "Metal1", 0.9, 1.01, 1.5, 2.5)
    device.exit(base, -1.2, -2.2)
    device.exit(emitter, 0.0, 0.0, "Metal2")
    device.exit(collector, 1.2, 2.2)
    return device


def dummy(name):
    return npn(name, "vss", "vss", "vss")


def interleave(order, make, prefix, middle=None):
    """Devices of sides p (A) and n (B) in the order of a pattern of A and B, numbered from the left."""
    count = {"A": 0, "B": 0}
    devices = []
    for position, letter in enumerate(order):
        if middle and position == len(order) // 2:
            devices.append(middle)
        count[letter] += 1
        side = "p" if letter == "A" else "n"
        devices.append(make(f"{prefix}{side}{count[letter]}", side))
    return devices


def pair_a(name, side):
    return npn(name, f"xa_{side}", "pout" if side == "p" else "pref", f"ea_{side}")


def pair_b(name, side):
    return npn(name, f"xb_{side}", f"bb_{side}", f"eb_{side}")


def diode(name, side):
    return npn(name, f"db_{side}", f"db_{side}", "ed")


def weight(name, side):
    return npn(name, f"out{side}", f"db_{side}", "ew")


def ends(name, devices, dummies=False):
    """A row closed by substrate taps, with a dummy npn13G2 inside each tap if asked."""
    left = [block.substrate_tap(f"tap_{name}_left")]
    right = [block.substrate_tap(f"tap_{name}_right")]
    if dummies:
        left.append(dummy(f"q_{name}_dummy_left"))
        right.insert(0, dummy(f"q_{name}_dummy_right"))
    return left + devices + right


PAIR_ORDER = "ABBABAAB"
WEIGHT_ORDER = "ABBABAAB" + "BAABABBA"

# Placement table, bottom row first
ROWS = [
    ends("pair_a", interleave(PAIR_ORDER, pair_a, "q_a_")),
    ends("pair_b", interleave(PAIR_ORDER, pair_b, "q_b_")),
    ends("diode", interleave(WEIGHT_ORDER, diode, "q_d_", block.substrate_tap("tap_diode_middle")), dummies=True),
    ends("weight", interleave(WEIGHT_ORDER, weight, "q_w_", block.substrate_tap("tap_weight_middle")), dummies=True),
    [
        block.res("r_srca_p", "rppd", 4, 18.245, 1, "vdd", "sa_p"),
        block.res("r_srca_n", "rppd", 4, 18.245, 1, "vdd", "sa_n"),
        block.res("r_srcb_n", "rppd", 4, 26.115, 3, "vdd", "sb_n"),
        block.res("r_srcb_p", "rppd", 4, 26.115, 3, "vdd", "sb_p"),
        block.res("r_ea_p", "rppd", 4, 26.615, 3, "ea_p", "ta"),
        block.res("r_ea_n", "rppd", 4, 26.615, 3, "ea_n", "ta"),
        block.res("r_eb_n", "rppd", 4, 25.265, 3, "eb_n", "tb"),
        block.res("r_eb_p", "rppd", 4, 25.265, 3, "eb_p", "tb"),
        block.res("r_l_p", "rppd", 2, 31.49, 3, "outp", "vl"),
        block.res("r_l_n", "rppd", 2, 31.49, 3, "outn", "vl"),
        block.res("r_cm", "rppd", 1, 19.465, 1, "vl", "vss"),
        npn("q_clamp_p", "outp", "outp", "outn"),
        npn("q_clamp_n", "outn", "outn", "outp"),
        block.substrate_tap("tap_resistors"),
    ],
    [
        block.mos("m_csa_p", "pmosHV", "40u", "1u", 2, "outp", "rail", "xa_p"),
        block.mos("m_spill_p", "pmosHV", "10u", "1u", 1, "vss", "rail", "outp"),
        block.mos("m_hold_p", "pmosHV", "10u", "1u", 1, "db_n", "db_p", "outp"),
        block.mos("m_hold_n", "pmosHV", "10u", "1u", 1, "db_p", "db_n", "outn"),
        block.mos("m_spill_n", "pmosHV", "10u", "1u", 1, "vss", "rail", "outn"),
        block.mos("m_csa_n", "pmosHV", "40u", "1u", 2, "outn", "rail", "xa_n"),
        block.mos("m_csb_p", "pmosHV", "8u", "1u", 1, "db_p", "railb", "xb_p"),
        block.mos("m_spill_dp", "pmosHV", "10u", "1u", 1, "vss", "railb", "db_p"),
        block.mos("m_spill_dn", "pmosHV", "10u", "1u", 1, "vss", "railb", "db_n"),
        block.mos("m_csb_n", "pmosHV", "8u", "1u", 1, "db_n", "railb", "xb_n"),
        block.substrate_tap("tap_fold"),
    ],
    [
        block.mos("m_srca_p", "pmosHV", "30u", "2u", 2, "xa_p", "vga", "sa_p", well="vdd"),
        block.mos("m_srca_n", "pmosHV", "30u", "2u", 2, "xa_n", "vga", "sa_n", well="vdd"),
        block.mos("m_srcb_n", "pmosHV", "10.4u", "2u", 1, "xb_n", "vga", "sb_n", well="vdd"),
        block.mos("m_srcb_p", "pmosHV", "10.4u", "2u", 1, "xb_p", "vga", "sb_p", well="vdd"),
        block.mos("m_rep", "pmosHV", "4u", "2u", 1, "vga", "vga", "rep", well="vdd"),
        block.mos("m_rep_cap", "pmosHV", "24u", "12u", 2, "vdd", "vga", "vdd"),
        block.mos("m_sts_p", "pmosHV", "2.4u", "2u", 1, "st_p", "vbp", "vdd"),
        block.mos("m_sts_n", "pmosHV", "2.4u", "2u", 1, "st_n", "vbp", "vdd"),
        block.mos("m_st_p", "pmosHV", "4u", "1u", 1, "vss", "vtail", "st_p"),
        block.mos("m_st_n", "pmosHV", "4u", "1u", 1, "wd", "vref", "st_n"),
        block.substrate_tap("tap_sources"),
    ],
    [
        block.mos("m_repn", "nmosHV", "2u", "2u", 1, "vga", "vbn", "vss"),
        block.mos("m_tla", "nmosHV", "18u", "2u", 2, "ta", "vbn", "vss"),
        block.mos("m_tlb", "nmosHV", "8u", "2u", 1, "tb", "vbn", "vss"),
        block.mos("m_ws", "nmosHV", "4u", "2u", 1, "ew", "wd", "vss"),
        block.mos("m_wd", "nmosHV", "4u", "2u", 1, "wd", "wd", "vss"),
        block.res("r_rep", "rppd", 1, 37.365, 1, "vdd", "rep"),
        block.res("r_ed", "rppd", 1, 29.49, 2, "ed", "vss"),
        block.res("r_ref_t", "rhigh", 0.5, 22.53, 7, "vdd", "vref"),
        block.res("r_ref_b", "rhigh", 0.5, 19.935, 5, "vref", "vss"),
        block.res("r_st", "rhigh", 0.5, 14.99, 3, "st_p", "st_n"),
        block.res("r_lb_p", "rppd", 1, 37.145, 19, "pout", "bb_p"),
        block.res("r_lb_n", "rppd", 1, 37.145, 19, "pref", "bb_n"),
        block.res("r_rail_p", "rhigh", 0.5, 22.49, 3, "ea_p", "rail"),
        block.res("r_rail_n", "rhigh", 0.5, 22.49, 3, "ea_n", "rail"),
        block.res("r_railb_p", "rhigh", 0.5, 22.53, 7, "eb_p", "railb"),
        block.res("r_railb_n", "rhigh", 0.5, 22.53, 7, "eb_n", "railb"),
        block.res("r_za", "rppd", 2, 32.99, 3, "ea_p", "za"),
        block.substrate_tap("tap_bias"),
    ],
    [
        block.capacitor("c_za_base", "36.56u", "za", "ea_n"),
        block.capacitor("c_za_seg0", "13.71u", "za", "za_s0"),
        block.mos("m_za_trim0", "nmosHV", "5u", "0.45u", 1, "za_s0", "za_g0", "ea_n"),
        block.capacitor("c_za_seg1", "19.39u", "za", "za_s1"),
        block.mos("m_za_trim1", "nmosHV", "10u", "0.45u", 1, "za_s1", "za_g1", "ea_n"),
        block.capacitor("c_za_seg2", "27.42u", "za", "za_s2"),
        block.mos("m_za_trim2", "nmosHV", "20u", "0.45u", 2, "za_s2", "za_g2", "ea_n"),
        block.res("r_za_g0_top", "rhigh", 0.5, 4.695, 3, "trim0", "za_g0"),
        block.res("r_za_g0_bottom", "rhigh", 0.5, 18.78, 7, "za_g0", "vss"),
        block.res("r_za_g1_top", "rhigh", 0.5, 4.695, 3, "trim1", "za_g1"),
        block.res("r_za_g1_bottom", "rhigh", 0.5, 18.78, 7, "za_g1", "vss"),
        block.res("r_za_g2_top", "rhigh", 0.5, 4.695, 3, "trim2", "za_g2"),
        block.res("r_za_g2_bottom", "rhigh", 0.5, 18.78, 7, "za_g2", "vss"),
        block.substrate_tap("tap_dividers"),
    ],
    [
        block.capacitor("c_lb_base", "24.3u", "bb_p", "bb_n"),
        block.capacitor("c_lb_seg0", "7.1u", "bb_p", "lb_s0"),
        block.mos("m_lb_trim0", "nmosHV", "5u", "0.45u", 1, "lb_s0", "trim0", "bb_n"),
        block.capacitor("c_lb_seg1", "10.04u", "bb_p", "lb_s1"),
        block.mos("m_lb_trim1", "nmosHV", "10u", "0.45u", 1, "lb_s1", "trim1", "bb_n"),
        block.capacitor("c_lb_seg2", "14.2u", "bb_p", "lb_s2"),
        block.mos("m_lb_trim2", "nmosHV", "20u", "0.45u", 2, "lb_s2", "trim2", "bb_n"),
    ],
]


def channel(*tracks):
    """Metal4 tracks from the row up; None leaves a track empty, and a tuple shares one track."""
    table = {}
    for index, nets in enumerate(tracks):
        for net in (nets if isinstance(nets, tuple) else (nets,)):
            if net:
                table[net] = index
    return table


# Metal4 tracks of each row's channel. The outputs and the weight bases keep empty or vss
# tracks between them and pout, pref and the supplies, so that their coupling adds no pole.
TRACKS = [
    channel("pout", None, "pref", None, "vss", "ea_p", "ea_n", "xa_p", "xa_n"),
    channel("bb_p", None, "bb_n", None, "vss", "eb_p", "eb_n", "xb_p", "xb_n"),
    channel("vss", "ed", None, "db_p", None, "db_n"),
    channel("vss", "ew", None, "db_p", None, "db_n", None, "outp", None, "outn"),
    channel("outp", None, "outn", None, "vl", "vss", "ta", "tb", "ea_p", "ea_n", "eb_p", "eb_n",
            "sa_p", "sa_n", "sb_p", "sb_n", "vdd"),
    channel("outp", None, "outn", None, "db_p", None, "db_n", None, "vss", "rail", "railb", "xa_p", "xa_n",
            "xb_p", "xb_n"),
    channel("vss", "xa_p", "xa_n", "xb_p", "xb_n", "sa_p", "sa_n", "sb_p", "sb_n", "vga", "rep", "vdd",
            "st_p", "st_n", "vbp", "vtail", "vref", "wd"),
    channel("vss", "vga", "ta", "tb", "ew", "wd", "vbn", "ed", "rep", "st_p", "st_n", "vref", "vdd",
            "pout", None, "pref", None, "bb_p", "bb_n", "ea_p", "ea_n", "eb_p", "eb_n", "rail", "railb", "za"),
    channel("za", "ea_n", "za_s0", "za_s1", "za_s2", "za_g0", "za_g1", "za_g2", "vss", "trim0", "trim1", "trim2"),
    channel("bb_p", "bb_n", "lb_s0", "lb_s1", "lb_s2", "vss", "trim0", "trim1", "trim2"),
]

# The outputs and the weight bases run on lanes of their own, an empty lane from the others
block.route(ROWS, TRACKS, quiet={"outp", "outn", "db_p", "db_n"})
block.write()
