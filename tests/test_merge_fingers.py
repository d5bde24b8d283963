"""Known answers for joining the fingers of an extracted MOS."""

import pytest

from scripts.merge_fingers import merge

NETLIST = """* block, extracted by Magic
.subckt block d g s vss
X0 d g s vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
X1 s g d vss sg13_hv_nmos ad=3p pd=8u as=4p ps=10u w=10u l=1u pre_layout=0
X2 d g s vss sg13_hv_nmos ad=5p pd=12u as=6p ps=14u w=10u l=1u pre_layout=0
X3 d g s vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=2u pre_layout=0
X4 d s vss vss npn13g2 nx=10
C0 d s 1.5e-15
.ends block
"""


def test_alternating_fingers_join_with_their_areas_on_their_own_nets():
    text, fingers, devices = merge(NETLIST)
    print(text)
    assert (fingers, devices) == (4, 2)
    joined = [line for line in text.splitlines() if line.startswith("X0 ")]
    # Drain d collects 1p + 4p (X1 source) + 5p and 4u + 10u + 12u, source s the rest
    assert joined == ["X0 d g s vss sg13_hv_nmos w=30u l=1u ng=3 ad=10p pd=26u as=11p ps=28u pre_layout=0"]


def test_other_lengths_and_devices_stay_as_they_are():
    text, _, _ = merge(NETLIST)
    assert "X3 d g s vss sg13_hv_nmos w=10u l=2u ng=1 ad=1p pd=4u as=1p ps=4u pre_layout=0" in text
    assert "X4 d s vss vss npn13g2 nx=10" in text and "C0 d s 1.5e-15" in text
    assert text.index(".subckt") < text.index("X0 ") < text.index("X3 ") < text.index(".ends")


def test_the_order_of_fingers_does_not_change_the_result():
    lines = NETLIST.splitlines()
    reordered = "\n".join(lines[:2] + [lines[4], lines[3], lines[2]] + lines[5:]) + "\n"
    assert merge(reordered)[0].replace("X2 ", "X0 ") == merge(NETLIST)[0]


def test_garbled_lines_fail():
    with pytest.raises(ValueError):
        merge(NETLIST.replace("w=10u l=2u", "w=ten l=2u"))
    with pytest.raises(ValueError):
        merge(NETLIST.replace("pre_layout=0\nX1", "mult=2\nX1"))
