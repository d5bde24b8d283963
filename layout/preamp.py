# Klostrip preamplifier layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block  # noqa: E402

PORTS = ["in", "pout", "pref", "range_hi", "trim0", "trim1", "trim2", "vbn", "vbp", "vcas", "vdd", "vss"]

# Pack devices, tracks and lanes at the closest spacing that the kit's deck takes, because
# the block's area is a stretch row
block = Block("preamp", PORTS, gap=0.8, pitch=0.8, margin=1.0, lane_pitch=1.0)


def input_row(name):
    """Eight input fingers and the replica finger in one row, bases and collectors joined on wide Metal1."""
    device = block.device(name)
    cell = device.cell
    pitch = 24.0
    for index in range(9):
        x = index * pitch
        block.pcell(cell, "npn13G2", x, 0, Nx=10)
        device.exit("vss", x + 2.0, 0, "Metal2")
        if index < 8:
            block.rect(cell, "Metal1", x + 8.0, -5.0, x + 9.0, -1.02)
            block.rect(cell, "Metal1", x + 8.0, 1.02, x + 9.0, 4.5)
        else:
            block.rect(cell, "Metal1", x + 6.0, -5.0, x + 7.0, -1.02)
            block.rect(cell, "Metal1", x + 10.0, 1.02, x + 11.0, 5.0)
            device.exit("replica_in", x + 6.5, -4.6)
            device.exit("replica_in_c", x + 10.5, 4.6)

    # Join the main bases and collectors
    block.rect(cell, "Metal1", 8.0, -7.0, 7 * pitch + 9.0, -5.0)
    block.rect(cell, "Metal1", 8.0, 4.5, 7 * pitch + 9.0, 5.5)
    for index in range(8):
        device.exit("in", index * pitch + 14.0, -6.0)
    device.exit("coll", 3 * pitch + 16.0, 5.0)
    return device


# Placement table, bottom row first; each row's nets leave upwards to the channel above it
ROWS = [
    [
        block.substrate_tap("tap_input_left"),
        input_row("input"),
        block.substrate_tap("tap_input_right"),
    ],
    [
        block.res("r_fb_seg0", "rppd", 1, 10.905, 1, "pfb", "fb_a"),
        block.mos("m_fb_trim0", "nmosHV", "4u", "0.45u", 1, "pfb", "trim0_b", "fb_a"),
        block.res("r_fb_seg1", "rppd", 1, 22.585, 1, "fb_a", "fb_b"),
        block.mos("m_fb_trim1", "nmosHV", "4u", "0.45u", 1, "fb_a", "trim1_b", "fb_b"),
        block.res("r_fb_seg2", "rppd", 1, 30.205, 2, "fb_b", "fb_c"),
        block.mos("m_fb_trim2", "nmosHV", "4u", "0.45u", 1, "fb_b", "trim2_b", "fb_c"),
        block.res("r_fb_base", "rppd", 0.5, 29.02, 4, "fb_c", "in"),
        block.capacitor("c_fb", "25.8u", "pfb", "in"),
        block.res("r_fb_low_seg0", "rppd", 1, 7.015, 1, "pfb", "fbl_a"),
        block.mos("m_fb_low_trim0", "nmosHV", "4u", "0.45u", 1, "pfb", "trim0_b", "fbl_a"),
        block.res("r_fb_low_seg1", "rppd", 1, 14.8, 1, "fbl_a", "fbl_b"),
        block.mos("m_fb_low_trim1", "nmosHV", "4u", "0.45u", 1, "fbl_a", "trim1_b", "fbl_b"),
        block.res("r_fb_low_seg2", "rppd", 1, 30.37, 1, "fbl_b", "fbl_c"),
        block.mos("m_fb_low_trim2", "nmosHV", "4u", "0.45u", 1, "fbl_b", "trim2_b", "fbl_c"),
        block.res("r_fb_low_base", "rppd", 0.5, 23.985, 3, "fbl_c", "fb_low"),
        block.capacitor("c_fb_low", "31.6u", "pfb", "fb_low"),
        block.mos("m_fb_switch", "nmosHV", "20u", "0.45u", 2, "fb_low", "range_lo", "in"),
        block.mos("m_hz_switch", "nmosHV", "20u", "0.45u", 2, "hz_low", "range_lo", "vss"),
        block.capacitor("c_hz_low", "30u", "hz", "hz_low"),
        block.mos("m_trim2_n", "nmosHV", "1u", "0.45u", 1, "trim2_b", "trim2_in", "vss"),
        block.mos("m_trim2_p", "pmosHV", "2u", "0.45u", 1, "trim2_b", "trim2_in", "switch_supply"),
        block.substrate_tap("tap_feedback"),
    ],
    [
        block.mos("m_cas", "nmosHV", "384u", "1u", 16, "hz", "vcas", "coll"),
        block.mos("m_follower", "nmosHV", "192u", "0.45u", 16, "vdd", "hz", "pfb"),
        block.mos("m_clamp", "nmosHV", "240u", "1u", 10, "vdd", "gclamp", "pfb"),
        block.mos("m_replica_cas", "nmosHV", "48u", "1u", 2, "replica_hz", "replica_vcas_filtered", "replica_in_c"),
        block.mos("c_replica_vcas", "nmosHV", "40u", "4.8u", 2, "vss", "replica_vcas_filtered", "vss"),
        block.mos("m_replica_follower", "nmosHV", "24u", "0.45u", 2, "vdd", "replica_hz", "replica_pfb"),
        block.mos("m_clamp_diode", "nmosHV", "24u", "1u", 1, "gclamp", "gclamp", "clamp_src"),
        block.mos("m_clamp_sink", "nmosHV", "4u", "2u", 2, "clamp_src", "vbn", "vss"),
        block.mos("m_cascode_sink", "nmosHV", "2u", "2u", 1, "pcas", "vbn", "vss"),
        block.mos("m_range_n", "nmosHV", "1u", "0.45u", 1, "range_lo", "range_in", "vss"),
        block.mos("m_range_p", "pmosHV", "2u", "0.45u", 1, "range_lo", "range_in", "switch_supply"),
        block.res("r_range_in_top", "rhigh", 0.5, 4.695, 3, "range_hi", "range_in"),
        block.res("r_range_in_bottom", "rhigh", 0.5, 18.78, 7, "range_in", "vss"),
        block.res("r_range_supply_top", "rhigh", 0.5, 4.695, 3, "vdd", "switch_supply"),
        block.res("r_range_supply_bottom", "rhigh", 0.5, 18.78, 7, "switch_supply", "vss"),
        block.mos("m_clamp_source", "pmosHV", "4u", "2u", 1, "gclamp", "vbp", "vdd"),
        block.mos("m_cascode_diode", "pmosHV", "4u", "1u", 1, "pcas", "pcas", "cas_src"),
        block.capacitor("c_hz", "20u", "hz", "vss"),
        block.mos("c_replica_hz", "nmosHV", "80u", "4.8u", 4, "vss", "replica_hz", "vss"),
        block.substrate_tap("tap_nmos"),
    ],
    [
        block.mos("m_load", "pmosHV", "800u", "2u", 40, "load_drain", "vbp", "load_src"),
        block.mos("m_load_cas", "pmosHV", "400u", "1u", 20, "hz", "pcas", "load_drain"),
        block.mos("m_replica_load", "pmosHV", "100u", "2u", 5, "replica_load_drain", "vbp", "replica_load_src"),
        block.mos("m_replica_load_cas", "pmosHV", "50u", "1u", 3, "replica_hz", "replica_cas_gate", "replica_load_drain"),
        block.res("r_trim0_top", "rhigh", 0.5, 4.695, 3, "trim0", "trim0_in"),
        block.res("r_trim0_bottom", "rhigh", 0.5, 18.78, 7, "trim0_in", "vss"),
        block.mos("m_trim0_n", "nmosHV", "1u", "0.45u", 1, "trim0_b", "trim0_in", "vss"),
        block.mos("m_trim0_p", "pmosHV", "2u", "0.45u", 1, "trim0_b", "trim0_in", "switch_supply"),
        block.mos("m_trim1_n", "nmosHV", "1u", "0.45u", 1, "trim1_b", "trim1_in", "vss"),
        block.mos("m_trim1_p", "pmosHV", "2u", "0.45u", 1, "trim1_b", "trim1_in", "switch_supply"),
        block.res("r_trim2_top", "rhigh", 0.5, 4.695, 3, "trim2", "trim2_in"),
        block.res("r_trim2_bottom", "rhigh", 0.5, 18.78, 7, "trim2_in", "vss"),
    ],
    [
        block.mos("m_out_follower", "pmosHV", "40u", "1u", 4, "vss", "pfb", "pout"),
        block.mos("m_out_source_cas", "pmosHV", "20u", "1u", 1, "pout", "pcas", "out_source"),
        block.mos("m_out_source", "pmosHV", "20u", "2u", 5, "out_source", "vbp", "vdd"),
        block.mos("m_ref_source", "pmosHV", "20u", "2u", 5, "ref_source", "vbp", "vdd"),
        block.mos("m_ref_source_cas", "pmosHV", "20u", "1u", 1, "pref", "pcas", "ref_source"),
        block.mos("m_ref_follower", "pmosHV", "40u", "1u", 4, "vss", "replica_filtered", "pref"),
        block.res("r_load", "rppd", 8, 5, 0, "vdd", "load_src"),
        block.res("r_replica_load", "rppd", 1, 1.89, 1, "vdd", "replica_load_src"),
        block.res("r_replica_cas_gate", "rhigh", 0.5, 18.78, 7, "pcas", "replica_cas_gate"),
        block.res("r_filter", "rhigh", 0.5, 18.78, 7, "replica_pfb", "replica_filtered"),
        block.res("r_clamp_drop", "rppd", 1, 23.05, 3, "replica_pfb", "clamp_src"),
        block.res("r_follower_sink", "rppd", 8, 8.77, 7, "pfb", "vss"),
        block.res("r_replica_follower_sink", "rppd", 1, 15.39, 7, "replica_pfb", "vss"),
        block.res("r_trim1_top", "rhigh", 0.5, 4.695, 3, "trim1", "trim1_in"),
        block.res("r_trim1_bottom", "rhigh", 0.5, 18.78, 7, "trim1_in", "vss"),
        block.substrate_tap("tap_followers"),
    ],
    [
        block.res("r_replica_fb_seg0", "rppd", 1, 36.305, 4, "replica_pfb", "replica_fb_a"),
        block.mos("m_replica_fb_trim0", "nmosHV", "1u", "0.45u", 1, "replica_pfb", "trim0_b", "replica_fb_a"),
        block.res("r_replica_fb_seg1", "rppd", 1, 40.36, 8, "replica_fb_a", "replica_fb_b"),
        block.mos("m_replica_fb_trim1", "nmosHV", "1u", "0.45u", 1, "replica_fb_a", "trim1_b", "replica_fb_b"),
        block.res("r_replica_fb_seg2", "rppd", 1, 40.31, 17, "replica_fb_b", "replica_fb_c"),
        block.mos("m_replica_fb_trim2", "nmosHV", "1u", "0.45u", 1, "replica_fb_b", "trim2_b", "replica_fb_c"),
        block.res("r_replica_fb_base", "rppd", 0.5, 40.47, 28, "replica_fb_c", "replica_in"),
        block.capacitor("c_replica_fb", "12u", "replica_pfb", "replica_in"),
        block.res("r_replica_fb_low_seg0", "rppd", 1, 40.59, 2, "replica_pfb", "replica_fbl_a"),
        block.mos("m_replica_fb_low_trim0", "nmosHV", "1u", "0.45u", 1, "replica_pfb", "trim0_b", "replica_fbl_a"),
        block.res("r_replica_fb_low_seg1", "rppd", 1, 40.425, 5, "replica_fbl_a", "replica_fbl_b"),
        block.mos("m_replica_fb_low_trim1", "nmosHV", "1u", "0.45u", 1, "replica_fbl_a", "trim1_b", "replica_fbl_b"),
        block.res("r_replica_fb_low_seg2", "rppd", 1, 40.33, 11, "replica_fbl_b", "replica_fbl_c"),
        block.mos("m_replica_fb_low_trim2", "nmosHV", "1u", "0.45u", 1, "replica_fbl_b", "trim2_b", "replica_fbl_c"),
        block.res("r_replica_fb_low_base", "rppd", 0.5, 41.13, 18, "replica_fbl_c", "replica_fb_low"),
        block.mos("m_replica_fb_switch", "nmosHV", "2u", "0.45u", 1, "replica_fb_low", "range_lo", "replica_in"),
        block.res("r_replica_vcas", "rppd", 0.5, 40, 20, "vcas", "replica_vcas_filtered"),
        block.res("r_cascode_drop", "rppd", 1, 37.49, 6, "vdd", "cas_src"),
        block.substrate_tap("tap_resistors"),
        block.mos("c_replica_cas_gate", "pmosHV", "68u", "5.3u", 2, "vdd", "replica_cas_gate", "vdd"),
    ],
    # The capacitors keep their fingers at 34 um or under, so that every part of their active
    # areas lies inside the 20 um reach that the kit's deck grows around the tap rows (LU.a, LU.b)
    [
        block.mos("c_vcas", "nmosHV", "160u", "8.2u", 5, "vss", "vcas", "vss"),
        block.mos("c_gclamp", "nmosHV", "80u", "10.5u", 4, "vss", "gclamp", "vss"),
        block.mos("c_replica_in", "pmosHV", "238u", "4.55u", 7, "vdd", "replica_in", "vdd"),
        block.mos("c_filter", "pmosHV", "170u", "7.72u", 5, "vdd", "replica_filtered", "vdd"),
        block.mos("c_pcas", "pmosHV", "68u", "12u", 2, "vdd", "pcas", "vdd"),
    ],
]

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
     "trim2_b": 6, "range_lo": 7, "replica_fbl_b": 7, "replica_vcas_filtered": 8, "vdd": 9, "cas_src": 10,
     "replica_cas_gate": 11},
    {"vss": 0, "vcas": 1, "gclamp": 2, "vdd": 3, "replica_in": 4, "replica_filtered": 5, "pcas": 6},
]


# The input keeps an empty track and lane beside it, because its coupling to pfb adds to Cf
block.route(ROWS, TRACKS, quiet={"in"})
block.write()
