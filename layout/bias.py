# Klostrip bias layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block  # noqa: E402

PORTS = ["ibias", "vbn", "vbp", "vcas", "vdd", "vss"]

block = Block("bias", PORTS)


def diode_npn(name, node):
    """One npn13G2 with its base strapped to its collector on the left, emitter to vss."""
    device = block.device(name)
    cell = device.cell
    block.pcell(cell, "npn13G2", 0, 0, Nx=1)
    block.rect(cell, "Metal1", -1.9, -1.26, -0.975, -1.02)
    block.rect(cell, "Metal1", -1.9, 1.01, -0.925, 1.25)
    block.rect(cell, "Metal1", -1.9, -1.26, -1.5, 4.6)
    device.exit(node, -1.7, 4.3)
    device.exit("vss", 0.6, 0, "Metal2")
    return device


# Matching, one line a group:
# NMOS reference and its mirror, ref pn pn ref in 2u units, with a dummy at each end
# PMOS reference and the cascode rail source, pref pc pref, so both share one centroid
# The two filter resistors side by side in one row, so they track for the gate lines' poles
# Each gate capacitor beside the mirror or resistor whose line it holds
ROWS = [
    [
        block.substrate_tap("tap_nmos"),
        block.mos("m_dummy_left", "nmosHV", "2u", "4u", 1, "vss", "vss", "vss"),
        block.mos("m_ref_a", "nmosHV", "2u", "4u", 1, "ibias", "ibias", "vss"),
        block.mos("m_pn_a", "nmosHV", "2u", "4u", 1, "vbp_raw", "vbn", "vss"),
        block.mos("m_pn_b", "nmosHV", "2u", "4u", 1, "vbp_raw", "vbn", "vss"),
        block.mos("m_ref_b", "nmosHV", "2u", "4u", 1, "ibias", "ibias", "vss"),
        block.mos("m_dummy_right", "nmosHV", "2u", "4u", 1, "vss", "vss", "vss"),
        block.mos("c_vbn", "nmosHV", "100u", "25u", 4, "vss", "vbn", "vss"),
        block.mos("m_cascode_diode", "nmosHV", "2u", "2u", 1, "vcas", "vcas", "vcas_b"),
        diode_npn("q_cascode_diode", "vcas_b"),
    ],
    [
        block.res("r_filter_n", "rhigh", 0.5, 23, 3, "ibias", "vbn"),
        block.res("r_filter_p", "rhigh", 0.5, 23, 3, "vbp_raw", "vbp"),
        block.mos("c_vbp", "pmosHV", "500u", "5u", 15, "vdd", "vbp", "vdd"),
        block.mos("m_pref_a", "pmosHV", "4.2u", "4u", 1, "vbp_raw", "vbp_raw", "vdd"),
        block.mos("m_cascode_source", "pmosHV", "4u", "2u", 1, "vcas", "vbp", "vdd"),
        block.mos("m_pref_b", "pmosHV", "4.2u", "4u", 1, "vbp_raw", "vbp_raw", "vdd"),
        block.mos("c_vcas", "nmosHV", "144u", "12u", 6, "vss", "vcas", "vss"),
        block.substrate_tap("tap_pmos"),
    ],
]

# Metal4 tracks of each row's channel, counted up from the row
TRACKS = [
    {"vss": 0, "ibias": 1, "vbn": 2, "vbp_raw": 3, "vcas": 4, "vcas_b": 5},
    {"ibias": 0, "vbn": 1, "vbp_raw": 2, "vbp": 3, "vdd": 4, "vcas": 5, "vss": 6},
]

block.route(ROWS, TRACKS)
block.write()
