import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import fingers  # noqa: E402

WRITTEN = """* cell as Magic writes it
X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8 ad=3 pd=4 as=1 ps=2 w=5 l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X3 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=2 l=0.15
X4 D S sky130_fd_pr__cap_mim_m3_1 w=16 l=16
C0 D S 1e-15
"""

MERGED_NF = """XM0 D G S B sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=3 as=9 pd=6 ps=12
XM1 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=1 as=3 pd=2 ps=4
X4 D S sky130_fd_pr__cap_mim_m3_1 w=16 l=16
"""

MERGED_M = """XM0 S G D B sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=3 as=1 pd=4 ps=2 mult=3 m=3
XM1 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=1 as=3 pd=2 ps=4 mult=1 m=1
"""


@pytest.mark.parametrize("merged", [MERGED_NF, MERGED_M])
def test_each_merged_device_finds_its_fingers_by_total_width(merged):
    pairs = fingers.pair_devices(WRITTEN, merged)
    counts = sorted(len(lines) for _, _, lines in pairs)
    assert counts == [1, 3]
    three = next(lines for _, _, lines in pairs if len(lines) == 3)
    assert [line.split()[0] for line in three] == ["X0", "X1", "X2"]


def test_fingers_left_without_a_merged_device_fail():
    with pytest.raises(fingers.BenchError, match="no merged device"):
        fingers.pair_devices(WRITTEN, MERGED_NF.splitlines()[0])


@pytest.mark.parametrize("bad", [
    "XM0 D G S B sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2 as=6 pd=4 ps=8",
    "XM0 D G S B sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1 as=3 pd=2 ps=4 m=2",
    "XM0 D G X B sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=3 as=9 pd=6 ps=12",
])
def test_merged_device_of_other_width_or_nets_fails(bad):
    with pytest.raises(fingers.BenchError, match="no fingers"):
        fingers.pair_devices(WRITTEN, bad + "\n" + MERGED_NF.splitlines()[1])


def test_two_merged_devices_for_the_same_fingers_fail():
    merged = MERGED_NF + MERGED_NF.splitlines()[0] + "\n"
    with pytest.raises(fingers.BenchError, match="none left"):
        fingers.pair_devices(WRITTEN, merged)


@pytest.mark.parametrize("bad", ["XM0 D G S B sky130_fd_pr__nfet_01v8 w=five l=0.15",
                                 "XM0 D G S B sky130_fd_pr__nfet_01v8 l=0.15",
                                 "XM0 D G sky130_fd_pr__nfet_01v8",
                                 "XM0 D G S B sky130_fd_pr__nfet_01v8 w=15 l"])
def test_garbled_device_line_fails(bad):
    with pytest.raises(fingers.BenchError):
        fingers.pair_devices(WRITTEN, bad)


def test_netlist_without_transistors_fails():
    with pytest.raises(fingers.BenchError, match="no transistors"):
        fingers.pair_devices("C0 D S 1e-15\n", MERGED_NF)


def key(model, first, gate, second, body):
    return (model, first, gate, second, body, 0.15, 5.0)


def test_nfet_held_off_and_turned_on():
    nfet = key("sky130_fd_pr__nfet_01v8", "D", "G", "S", "B")
    assert fingers.bias(nfet, "off", 1.8) == {"B": 0.0, "D": 0.0, "G": 0.0, "S": 1.8}
    assert fingers.bias(nfet, "off_low", 1.8) == {"B": 0.0, "D": 0.0, "G": 0.0, "S": 0.2}
    assert fingers.bias(nfet, "on", 1.8) == {"B": 0.0, "D": 0.0, "G": 1.8, "S": 0.1}


def test_pfet_takes_its_source_on_the_body_and_its_drain_toward_ground():
    header = key("sky130_fd_pr__pfet_01v8_hvt", "VDRV", "hg", "VDRVG", "VDRV")
    assert fingers.bias(header, "off", 1.62) == {"VDRV": 1.62, "hg": 1.62, "VDRVG": 0.0}
    low = fingers.bias(header, "off_low", 1.62)
    assert low["VDRVG"] == pytest.approx(1.42)
    on = fingers.bias(header, "on", 1.62)
    assert on["hg"] == 0.0 and on["VDRVG"] == pytest.approx(1.52)
    # the body on the second channel net makes that net the source
    swapped = key("sky130_fd_pr__pfet_01v8", "A", "G", "VDD", "VDD")
    assert fingers.bias(swapped, "off", 1.8) == {"VDD": 1.8, "G": 1.8, "A": 0.0}


def test_diode_turns_on_with_its_gate_on_the_drain_side():
    diode = key("sky130_fd_pr__nfet_01v8", "rep", "rep", "rfoot", "AGND")
    on = fingers.bias(diode, "on", 1.8)
    assert on == {"AGND": 0.0, "rfoot": 0.0, "rep": 1.8}
    # held off, all its nets sit at one level and it is left out of the comparison
    assert set(fingers.bias(diode, "off", 1.8).values()) == {0.0}


def test_error_is_the_largest_difference_over_the_fingers_largest_current():
    # a merged device carrying twice its fingers' current is 100% out, half of it 50%
    assert fingers.error_pct([2e-9, -2e-9], [1e-9, -1e-9]) == pytest.approx(100)
    assert fingers.error_pct([1e-9, -1e-9], [2e-9, -2e-9]) == pytest.approx(50)
    # a drain current right but the body current's sign swapped
    assert fingers.error_pct([1e-9, 1e-10], [1e-9, -1e-10]) == pytest.approx(20)
    # next to no current: the 1 fA floor keeps the rounding out
    assert fingers.error_pct([2e-21, 0.0], [1e-21, 0.0]) == pytest.approx(1e-4)


def test_terminals_that_do_not_pair_fail():
    with pytest.raises(fingers.BenchError):
        fingers.error_pct([1e-9], [1e-9, 1e-9])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_in_either_order(order):
    errors = [(0.3, "a"), (40.0, "b"), (2.0, "c")][::order]
    assert fingers.worst(errors) == (40.0, "b")


def test_worst_of_nothing_fails():
    with pytest.raises(fingers.BenchError):
        fingers.worst([])


LOG = """Circuit: * fingers
i(vm0_0) = -1.234560e-09
i(vm0_1) = 1.000000e-12
i(vf0_0) = -2.469120e-09
"""


def test_currents_read_from_the_log():
    found = fingers.currents(LOG, ["vm0_0", "vm0_1", "vf0_0"])
    assert found["vm0_0"] == pytest.approx(-1.23456e-9)
    assert found["vf0_0"] == pytest.approx(-2.46912e-9)


def test_a_current_missing_from_the_log_fails():
    with pytest.raises(fingers.BenchError, match="not printed"):
        fingers.currents(LOG, ["vm0_0", "vf0_1"])


def test_a_garbled_current_fails():
    with pytest.raises(fingers.BenchError, match="unreadable"):
        fingers.currents("i(vm0_0) = nan-ish\n", ["vm0_0"])


def test_compare_sums_each_terminal_over_the_fingers_and_skips_a_level_device():
    nfet = key("sky130_fd_pr__nfet_01v8", "D", "G", "S", "B")
    diode = key("sky130_fd_pr__nfet_01v8", "rep", "rep", "rfoot", "AGND")
    pairs = [(nfet, "XM0", ["X0", "X1"]), (diode, "XM1", ["X2"])]
    # nfet off: nets B, D, G, S are nodes 0-3, and S (node 3) carries the leakage
    found = {f"vm0_{n}": 0.0 for n in range(4)}
    found.update({f"vf0_{count}_{n}": 0.0 for count in range(2) for n in range(4)})
    found["vm0_3"], found["vf0_0_3"], found["vf0_1_3"] = 1e-12, 1.5e-12, 2.5e-12
    errors = fingers.compare(pairs, found, "off", 1.8)
    assert len(errors) == 1
    assert errors[0][0] == pytest.approx(75)
    assert "off" in errors[0][1]


def test_deck_gives_each_finger_its_own_nets_and_sources():
    nfet = key("sky130_fd_pr__nfet_01v8", "D", "G", "S", "B")
    merged = "XM0 D G S B sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=2 m=2"
    lines = ["X0 D G S B sky130_fd_pr__nfet_01v8 w=5 l=0.15", "X1 S G D B sky130_fd_pr__nfet_01v8 w=5 l=0.15"]
    text, sources = fingers.deck("header.spice", [(nfet, merged, lines)], "off", 1.8)
    assert len(sources) == 12
    assert "xf0_1 f0_1_3 f0_1_2 f0_1_1 f0_1_0 sky130_fd_pr__nfet_01v8 w=5 l=0.15" in text
    assert "vf0_1_3 f0_1_3 0 dc 1.8" in text
    assert "xm0 m0_1 m0_2 m0_3 m0_0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 mult=2 m=2" in text


def test_subcircuits_split_a_netlist_and_an_open_one_fails():
    text = ".subckt a X Y\nXM0 X Y Y Y nfet w=1 l=1\n.ends a\n.subckt b Z\n.ends b\n"
    found = fingers.subcircuits(text)
    assert sorted(found) == ["a", "b"]
    assert "XM0" in found["a"]
    with pytest.raises(fingers.BenchError, match="no .ends"):
        fingers.subcircuits(".subckt a X\nXM0 X X X X nfet w=1 l=1\n")


def test_missing_environment_stops_the_bench(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert fingers.main(["pa_core"]) == 2


def test_finger_the_merge_would_refuse_fails():
    written = "X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=5 l=0.15 m=2\n"
    with pytest.raises(fingers.BenchError, match="cannot merge"):
        fingers.pair_devices(written, MERGED_NF.splitlines()[1])
