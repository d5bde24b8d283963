"""The vce bench must probe every npn13G2 and MOS under channel, with ngspice's node names."""

import shutil
import subprocess
from pathlib import Path

import pytest

from scripts.figures import read_values
from scripts.vce_probes import (channel_words, device_probes, drawn_cells, netlist_words, npn_probes, probe_file,
                                probe_lines, read_subcircuits)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "probes"


def test_probes_follow_ports_and_inner_nodes():
    subcircuits = read_subcircuits(CASES)
    assert npn_probes(subcircuits) == [
        ("xdut.xpair.xq_p", "xdut.inner", "xdut.emit"),
        ("xdut.xpair.xq_n", "shp", "xdut.emit"),
        ("xdut.xq_top", "vdd", "xdut.emit"),
    ]
    devices = device_probes(subcircuits)
    assert [base for _, _, base, _ in devices["npn"]] == ["in", "vtail", "ibias"]
    assert devices["mos"] == [("xdut.xm1", "xdut.inner", "strobe", "0")]


def test_records_name_their_netlists(tmp_path):
    config = tmp_path / "records.toml"
    cell = '[[cell]]\nname = "{}"\nlayout = "build/gds/{}.gds"\n'
    config.write_text('[library]\ncells = ["bias", "preamp"]\n' + cell.format("preamp", "preamp"))
    assert netlist_words(config).startswith("on the extracted layout of preamp and the schematics")
    assert channel_words(config) == "extracted preamp, other blocks schematic"
    config.write_text('[library]\ncells = ["bias", "preamp"]\n' + cell.format("preamp", "preamp")
                      + cell.format("bias", "bias"))
    assert netlist_words(config).startswith("on the extracted layout of every block")
    assert channel_words(config) == "extracted blocks"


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
    text = probe_lines([("a", "c1", "e1", "b1"), ("b", "c2", "0", "b2"), ("c", "c3", "e3", "b3")],
                       mos=[("m", "d1", "g1", "0")])
    assert "let vce_q2 = vecmax(v(c2) - 0)" in text
    assert "let vbe_rev_q3 = vecmax(v(e3) - v(b3))" in text
    assert "let vgate_m1_gs = vecmax(abs(v(g1) - 0))" in text
    assert "let vgate_m1_gd = vecmax(abs(v(g1) - v(d1)))" in text
    assert "if vce_q3 > vce_max_v\n  let vce_max_v = vce_q3\nend" in text
    assert "if taken = 7\n  print vce_max_v vbe_rev_max_v vgate_max_v" in text


def test_wrong_node_count_is_refused(tmp_path):
    (tmp_path / "bad.spice").write_text(".subckt leaf a b\nxq a b 0 0 npn13G2\n.ends\n"
                                        ".subckt channel in vss\nxleaf in leaf\n.ends\n")
    with pytest.raises(ValueError):
        device_probes(read_subcircuits(tmp_path))


def test_short_device_line_is_refused(tmp_path):
    (tmp_path / "short.spice").write_text(".subckt channel in vss\nxm in in vss sg13_hv_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(ValueError):
        device_probes(read_subcircuits(tmp_path))


def test_unknown_model_is_refused(tmp_path):
    (tmp_path / "typo.spice").write_text(".subckt channel in vss\nxm in in vss vss sg13_hv_nmso w=1u l=1u\n.ends\n")
    with pytest.raises(ValueError):
        device_probes(read_subcircuits(tmp_path))


def test_unclosed_subcircuit_is_refused(tmp_path):
    (tmp_path / "open.spice").write_text(".subckt channel in vss\nxq in in vss vss npn13G2\n")
    with pytest.raises(ValueError):
        read_subcircuits(tmp_path)


def test_missing_folder_is_refused(tmp_path):
    with pytest.raises(ValueError):
        read_subcircuits(tmp_path / "none")


def test_continuation_lines_are_refused(tmp_path):
    (tmp_path / "folded.spice").write_text(".subckt channel in vss\nxq in in vss vss npn13G2\n+ Nx=2\n.ends\n")
    with pytest.raises(ValueError):
        read_subcircuits(tmp_path)


def run_case(tmp_path, swap, probes=None):
    """Run the known case in ngspice with its generated probes and return the printed values."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    known = CASES / "known"
    if probes is None:
        probes = probe_file(known)[0]
    (tmp_path / "probes.inc").write_text(probes)
    deck = tmp_path / f"stress_{swap}.sp"
    deck.write_text((known / "stress_bench.sp").read_text().replace("CIRCUIT", str(known / "stress.spice"))
                    .replace("PROBES", str(tmp_path / "probes.inc")).replace("SWAP", str(swap)))
    print(f"running ngspice on {deck.name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    return read_values(done.stdout), done.stdout


@pytest.mark.parametrize("swap", [0, 1])
def test_known_peaks_are_found_in_either_order(tmp_path, swap):
    values, log = run_case(tmp_path, swap)
    print(f"swap {swap}: " + ", ".join(f"{name} {values.get(name)}" for name in ("vce_max_v", "vbe_rev_max_v", "vgate_max_v")))
    assert values["vbe_rev_q1"] == pytest.approx(0.9 if swap == 0 else 0.4, abs=1e-6)
    assert values["vbe_rev_q2"] == pytest.approx(0.4 if swap == 0 else 0.9, abs=1e-6)
    assert values["vbe_rev_max_v"] == pytest.approx(0.9, abs=1e-6)
    assert values["vgate_m1"] == pytest.approx(2.5, abs=1e-6)
    assert values["vgate_max_v"] == pytest.approx(2.5, abs=1e-6)
    assert values["vce_max_v"] == pytest.approx(3.0, abs=1e-6)


def test_probe_of_a_missing_node_gives_no_figure(tmp_path):
    devices = device_probes(read_subcircuits(CASES / "known"))
    npn = [(path, collector, emitter, base) for path, collector, base, emitter in devices["npn"]]
    npn[1] = (npn[1][0], "xdut.nowhere", npn[1][2], npn[1][3])
    values, log = run_case(tmp_path, 0, probe_lines(npn, mos=devices["mos"]))
    assert "vce_max_v" not in values and "vgate_max_v" not in values
    assert "error: 4 of 5 probes taken" in log


def test_committed_probes_match_the_circuits():
    text, npn_count, mos_count = probe_file(ROOT / "circuits", drawn_cells(ROOT / "signoff" / "klostrip.toml"))
    print(f"{npn_count} npn13G2 and {mos_count} MOS under channel")
    assert npn_count >= 9 and mos_count >= 20
    assert (ROOT / "benches" / "vce_probes.inc").read_text() == text
