import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

EXTRACTED = """* cell, extracted by Magic
.subckt cell G D S
X0 D G S S nmos ad=1 pd=2 as=3 ps=4 w=5 l=0.5
X1 S G D S nmos ad=10 pd=20 as=30 ps=40 w=5 l=0.5
X2 D G S S nmos ad=1 pd=2 as=3 ps=4 w=5 l=1
X3 D S sky130_fd_pr__cap_mim_m3_1 w=16 l=16
X4 D G S sky130_fd_pr__res_high_po_0p35 l=80
C0 D S 1e-15
.ends cell
""".splitlines()


def devices(lines):
    return [line.split() for line in lines if line.startswith("X") and "nmos" in line]


def sizes(fields):
    return {key: float(value) for key, value in (pair.split("=") for pair in fields[6:])}


def test_swapped_fingers_merge_with_their_junctions_on_their_nets():
    merged = devices(merge_fingers.merge(EXTRACTED))
    pair = next(fields for fields in merged if sizes(fields)["l"] == 0.5)
    assert pair[1:6] == ["D", "G", "S", "S", "nmos"]
    # two copies of the finger, each with half the pair's junctions
    assert sizes(pair) == {"w": 5, "l": 0.5, "ad": 15.5, "as": 6.5, "pd": 21, "ps": 12,
                           "mult": 2, "m": 2}


def test_other_length_stays_apart_and_capacitors_are_kept():
    lines = merge_fingers.merge(EXTRACTED)
    assert len(devices(lines)) == 2
    assert "C0 D S 1e-15" in lines
    assert lines[-1] == ".ends cell"


def test_capacitors_and_resistors_of_the_kit_pass_through():
    lines = merge_fingers.merge(EXTRACTED)
    assert "X3 D S sky130_fd_pr__cap_mim_m3_1 w=16 l=16" in lines
    assert "X4 D G S sky130_fd_pr__res_high_po_0p35 l=80" in lines
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert len(names) == len(set(names)) == 4


@pytest.mark.parametrize("bad", ["X0 D G S S nmos w=5 l=0.5 ad=1 pd=2 as=3",
                                 "X0 D G S S nmos w=five l=0.5 ad=1 pd=2 as=3 ps=4",
                                 "X0 D G S S nmos w=5 l=0.5 ad=1 pd=2 as=3 ps=4 m=2",
                                 "R0 D S 10"])
def test_garbled_or_unknown_line_fails(bad):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge([".subckt cell G D S", bad, ".ends cell"])


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
