"""The vce bench must probe every npn13G2 under channel, with ngspice's node names."""

from pathlib import Path

import pytest

from scripts.vce_probes import drawn_cells, npn_probes, probe_lines, read_subcircuits

ROOT = Path(__file__).resolve().parents[1]


def test_probes_follow_ports_and_inner_nodes():
    probes = npn_probes(read_subcircuits(ROOT / "tests" / "cases" / "probes"))
    assert probes == [
        ("xdut.xpair.xq_p", "xdut.inner", "xdut.emit"),
        ("xdut.xpair.xq_n", "shp", "xdut.emit"),
        ("xdut.xq_top", "vdd", "xdut.emit"),
    ]


def test_drawn_cells_get_flat_names():
    probes = npn_probes(read_subcircuits(ROOT / "tests" / "cases" / "probes"), drawn={"pair"})
    assert probes == [
        ("xdut.xpair.xq_p", "xdut.inner", "xdut.emit"),
        ("xdut.xpair.xq_n", "shp", "xdut.emit"),
        ("xdut.xq_top", "vdd", "xdut.emit"),
    ]


def test_nets_inside_a_drawn_cell_are_flat(tmp_path):
    (tmp_path / "deep.spice").write_text(".subckt stage a vss\nxq coll a vss vss npn13G2\n.ends\n"
                                        ".subckt block a vss\nxstage a vss stage\n.ends\n"
                                        ".subckt channel in vss\nxblock in vss block\n.ends\n")
    probes = npn_probes(read_subcircuits(tmp_path), drawn={"block"})
    assert probes == [("xdut.xblock.xstage.xq", "xdut.xblock.xstage_coll", "0")]


def test_probe_lines_take_the_largest_of_all():
    text = probe_lines([("a", "c1", "e1"), ("b", "c2", "0"), ("c", "c3", "e3")])
    assert ".meas tran vce_q2 max par('v(c2) - v(0)')" in text
    assert "vce_max_v param='max(max(vce_q1, vce_q2), vce_q3)'" in text


def test_wrong_node_count_is_refused(tmp_path):
    (tmp_path / "bad.spice").write_text(".subckt leaf a b\nxq a b 0 0 npn13G2\n.ends\n"
                                        ".subckt channel in vss\nxleaf in leaf\n.ends\n")
    with pytest.raises(ValueError):
        npn_probes(read_subcircuits(tmp_path))


def test_continuation_lines_are_refused(tmp_path):
    (tmp_path / "folded.spice").write_text(".subckt channel in vss\nxq in in vss vss npn13G2\n+ Nx=2\n.ends\n")
    with pytest.raises(ValueError):
        read_subcircuits(tmp_path)


def test_committed_probes_match_the_circuits():
    probes = npn_probes(read_subcircuits(ROOT / "circuits"), drawn=drawn_cells(ROOT / "signoff" / "klostrip.toml"))
    print(f"{len(probes)} npn13G2 under channel")
    assert len(probes) >= 9
    assert (ROOT / "benches" / "vce_probes.inc").read_text() == probe_lines(probes)
