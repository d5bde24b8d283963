"""Trim search and trim bench."""

from pathlib import Path

import pytest

from scripts import trim, trim_search
from scripts.figures import BadInput
from scripts.trim_search import choose_code, code_figures, corner_code, read_codes, read_printed, write_codes

CASES = Path(__file__).parent / "cases" / "trim"
HEADER = "corner,code,scale,tpeak_high_ns,tpeak_low_ns,commit"


def peaking(pairs, rest=(80.0, 80.0)):
    """Figures of every code: the given (high, low) peaking times, the others far off."""
    figures = {code: {"tpeak_high_ns": rest[0], "tpeak_low_ns": rest[1]} for code in range(8)}
    for code, (high, low) in pairs.items():
        figures[code] = {"tpeak_high_ns": high, "tpeak_low_ns": low}
    return figures


def table(tmp_path, *rows, header=HEADER):
    path = tmp_path / "trim_codes.csv"
    path.write_text("\n".join(["# Written by scripts/trim_search.py", header, *rows]) + "\n")
    return path


# Printed table of the pulse bench

def test_known_printed_table_gives_every_code_and_the_choice():
    print("reading the tt search's printed table")
    runs = read_printed((CASES / "tt_pulse.log").read_text())
    assert len(runs) == 16
    figures = code_figures(runs, "tt")
    assert figures[0]["tpeak_high_ns"] == pytest.approx(93.064)
    assert figures[0]["tpeak_low_ns"] == pytest.approx(92.42)
    assert figures[0]["gain_high_mv_fc"] == pytest.approx(4.6429)
    assert figures[4]["tpeak_high_ns"] == pytest.approx(99.36, abs=0.005)
    assert figures[7]["tpeak_low_ns"] == pytest.approx(102.41, abs=0.005)
    assert choose_code(figures) == 5


def test_printed_lines_of_other_kinds_are_skipped():
    text = ("pulse tt range_hi=1 trim_code=2: gain_mv_fc=4.9, tpeak_ns=96.4\n"
            "row peaking, met on the schematic: 96.4 ns (at least 80, at most 120) at tt\n"
            "Not a sign-off.\n")
    assert read_printed(text) == {("tt", 1, 2): {"gain_mv_fc": 4.9, "tpeak_ns": 96.4}}


@pytest.mark.parametrize("line", [
    "pulse tt range_hi=1.0 trim_code=abc: tpeak_ns=96.4",
    "pulse tt range_hi=1.0 trim_code=2.0 tpeak_ns=96.4",
    "pulse tt range_hi=1.0: tpeak_ns=96.4",
    "pulse tt range_hi=1.0 trim_code=8.0: tpeak_ns=96.4",
    "pulse tt range_hi=1.0 trim_code=2.0 temp=85.0 vdd=3.3: tpeak_ns=96.4",
    "pulse tt range_hi=1.0 trim_code=2.0 temp=27.0 vdd=3.6: tpeak_ns=96.4",
])
def test_garbled_or_wrong_run_lines_fail(line):
    print(f"reading {line!r}")
    with pytest.raises(BadInput):
        read_printed(line + "\n")


def test_a_run_printed_twice_fails():
    line = "pulse tt range_hi=1 trim_code=2: tpeak_ns=96.4\n"
    with pytest.raises(BadInput):
        read_printed(line * 2)


def test_a_run_without_its_figure_leaves_no_choice():
    lines = [line for line in (CASES / "tt_pulse.log").read_text().splitlines()
             if "range_hi=0.0 temp=27.0 trim_code=3.0" not in line]
    figures = code_figures(read_printed("\n".join(lines)), "tt")
    assert "tpeak_low_ns" not in figures[3]
    with pytest.raises(BadInput):
        choose_code(figures)


# Choice of the code

@pytest.mark.parametrize("pairs, chosen", [
    # The high range is the farther one
    ({2: (104.0, 99.0), 6: (103.0, 100.0)}, 6),
    ({2: (103.0, 100.0), 6: (104.0, 99.0)}, 2),
    # The low range is the farther one
    ({2: (99.0, 104.0), 6: (100.0, 103.0)}, 6),
    ({2: (100.0, 103.0), 6: (99.0, 104.0)}, 2),
    # The larger distance decides, not the sum
    ({1: (100.0, 104.0), 2: (103.0, 103.0)}, 2),
    # Below and above the target count alike
    ({3: (96.5, 97.0), 5: (103.0, 101.0)}, 5),
])
def test_the_smallest_larger_distance_is_chosen(pairs, chosen):
    print(f"choosing from {pairs}")
    assert choose_code(peaking(pairs)) == chosen


@pytest.mark.parametrize("pairs, chosen", [
    # Equal distances: the code nearer the unit code wins
    ({2: (98.0, 102.0), 5: (102.0, 98.0)}, 5),
    ({4: (101.5, 100.0), 7: (100.0, 98.5)}, 4),
    # Equally near the unit code: the lower code wins
    ({3: (98.0, 102.0), 5: (102.0, 98.0)}, 3),
])
def test_ties(pairs, chosen):
    print(f"choosing from {pairs}")
    assert choose_code(peaking(pairs)) == chosen


def test_a_code_without_a_peaking_time_fails():
    figures = peaking({4: (100.0, 100.0)})
    del figures[3]["tpeak_low_ns"]
    with pytest.raises(BadInput):
        choose_code(figures)
    del figures[3]
    with pytest.raises(BadInput):
        choose_code(figures)


# Table of chosen codes

def test_table_round_trip(tmp_path):
    rows = [
        {"corner": "tt", "code": 5, "tpeak_high_ns": 100.688, "tpeak_low_ns": 99.92, "commit": "62c0e70"},
        {"corner": "slow_cold", "code": 4, "tpeak_high_ns": None, "tpeak_low_ns": None, "commit": "not run"},
        {"corner": "fast_hot", "code": 0, "tpeak_high_ns": 97.5, "tpeak_low_ns": 101.25,
         "commit": "62c0e70 with uncommitted changes"},
    ]
    path = tmp_path / "trim_codes.csv"
    write_codes(path, rows)
    print(path.read_text())
    assert path.read_text().splitlines()[0].startswith("# Written by scripts/trim_search.py")
    found = read_codes(path)
    assert list(found) == ["tt", "slow_cold", "fast_hot"]
    assert found["tt"]["code"] == 5
    assert found["tt"]["scale"] == pytest.approx(1.06)
    assert found["tt"]["tpeak_high_ns"] == pytest.approx(100.69)
    assert found["slow_cold"]["tpeak_low_ns"] is None
    assert found["fast_hot"]["scale"] == pytest.approx(0.76)
    assert found["fast_hot"]["commit"] == "62c0e70 with uncommitted changes"
    assert corner_code(path, "fast_hot") == 0


def test_a_missing_corner_or_table_fails(tmp_path):
    path = table(tmp_path, "tt,4,1.00,99.36,98.66,62c0e70")
    assert corner_code(path, "tt") == 4
    with pytest.raises(BadInput):
        corner_code(path, "slow_cold")
    with pytest.raises(BadInput):
        corner_code(tmp_path / "absent.csv", "tt")


@pytest.mark.parametrize("row", [
    "tt,4,1.00,99.36,98.66",
    "tt,4,1.00,99.36,98.66,62c0e70,extra",
    "tt,x,1.00,99.36,98.66,62c0e70",
    "tt,8,1.24,99.36,98.66,62c0e70",
    "tt,-1,0.70,99.36,98.66,62c0e70",
    "tt,4,1.06,99.36,98.66,62c0e70",
    "tt,4,1.00,fast,98.66,62c0e70",
    "tt;4;1.00;99.36;98.66;62c0e70",
])
def test_a_garbled_row_fails(tmp_path, row):
    print(f"reading {row!r}")
    with pytest.raises(BadInput):
        read_codes(table(tmp_path, row))


@pytest.mark.parametrize("row", [
    "tt,,1.00,99.36,98.66,62c0e70",
    "tt,4,1.00,,98.66,62c0e70",
    "tt,4,1.00,99.36, ,62c0e70",
    ",4,1.00,99.36,98.66,62c0e70",
])
def test_a_missing_figure_fails(tmp_path, row):
    print(f"reading {row!r}")
    with pytest.raises(BadInput):
        read_codes(table(tmp_path, row))


def test_a_wrong_header_or_repeated_corner_fails(tmp_path):
    with pytest.raises(BadInput):
        read_codes(table(tmp_path, "tt,4,1.00,99.36,98.66,62c0e70", header="corner,code,peaking"))
    with pytest.raises(BadInput):
        read_codes(table(tmp_path, "tt,4,1.00,99.36,98.66,62c0e70", "tt,5,1.06,100.69,99.92,62c0e70"))


# Deck of the trim bench

def test_pulse_deck_replaces_every_include():
    deck = trim.pulse_deck("/run/header.spice", "/run/cells.spice", 3.0, 0, 6)
    print(deck[:400])
    assert deck.startswith("Klostrip trim: pulse at code 6, low range\n")
    assert ".include /run/header.spice\n.include /run/cells.spice\n.subckt channel " in deck
    includes = [line for line in deck.splitlines() if line.strip().lower().startswith(".include")]
    assert includes == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param vdd = 3.0\n" in deck
    assert ".param range_hi = 0\n" in deck
    assert ".param trim_code = 6\n" in deck
    assert ".control\nset num_threads=1\nrun\n" in deck
    assert "let op_check = op_failed" in deck
    assert "print tpeak_ns" in deck


def test_pulse_deck_refuses_an_unknown_include(tmp_path, monkeypatch):
    pulse = tmp_path / "pulse.sp"
    pulse.write_text("Klostrip pulse\n.include setup.inc\n.include extra.inc\n.end\n")
    monkeypatch.setattr(trim, "PULSE", pulse)
    with pytest.raises(BadInput):
        trim.pulse_deck("/run/header.spice", "/run/cells.spice", 3.3, 1, 4)


def test_scale_of_the_codes():
    assert [round(trim_search.scale(code), 2) for code in range(8)] == [0.76, 0.82, 0.88, 0.94, 1.0, 1.06, 1.12, 1.18]
