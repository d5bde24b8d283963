"""The channel's cap_cmim area, summed over every instance, stays below 10000 um2."""

from pathlib import Path

import pytest

from scripts.mim_area import LIMIT_UM2, block_areas, length_um, read_subcircuits

ROOT = Path(__file__).resolve().parents[1]


def write(tmp_path, text):
    (tmp_path / "cells.spice").write_text(text)
    return read_subcircuits(tmp_path)


def test_repeated_instances_count_twice(tmp_path):
    cells = write(tmp_path, ".subckt leaf a b\nxc a b cap_cmim w=10u l=20u\n.ends\n"
                            ".subckt block a b vss\nxone a b leaf\nxtwo a vss leaf\nxr a b vss rppd w=1u l=5u\n.ends\n"
                            ".subckt channel a b vss\nxblock a b vss block\nxc a vss cap_cmim w=5u l=5u\n.ends\n")
    assert block_areas(cells) == [("block", 400.0), ("channel", 425.0)]


def test_units_and_garbled_values(tmp_path):
    assert length_um("25.8u") == pytest.approx(25.8)
    assert length_um("400n") == pytest.approx(0.4)
    with pytest.raises(ValueError):
        length_um("ten")
    with pytest.raises(ValueError):
        write(tmp_path, ".subckt channel a b\nxc a b cap_cmim w=10u\n.ends\n")


def test_copies_by_m_are_refused(tmp_path):
    with pytest.raises(ValueError):
        write(tmp_path, ".subckt channel a b\nxc a b cap_cmim w=10u l=10u m=4\n.ends\n")


def test_missing_top_or_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        read_subcircuits(tmp_path)
    cells = write(tmp_path, ".subckt block a b\nxc a b cap_cmim w=10u l=10u\n.ends\n")
    with pytest.raises(ValueError):
        block_areas(cells)


def test_channel_below_the_mim_budget():
    rows = block_areas(read_subcircuits(ROOT / "circuits"))
    print(rows)
    assert rows[-1][0] == "channel"
    assert rows[-1][1] < LIMIT_UM2
