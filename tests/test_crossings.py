import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "report"))

import crossings  # noqa: E402

OUTPUT = """top ff_hot temp=-40: pout_dbm=12.5, gate_fall_ps=29.4
top ff_hot temp=85: pout_dbm=11.9, gate_fall_ps=41.0
row pout, met on the schematic: 12.5 dBm (at least 10) at ff_hot temp=-40
top ff_hot mismatch: pout_dbm=12.1..12.6(sigma 0.1)
"""


def test_first_line_of_the_bench_is_read():
    assert crossings.parse(OUTPUT, "top") == {"pout_dbm": 12.5, "gate_fall_ps": 29.4}


def test_other_bench_gives_nothing():
    assert crossings.parse(OUTPUT, "band") == {}


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        crossings.parse("top tt: pout_dbm=twelve\n", "top")


def test_table_says_what_was_not_printed():
    text = crossings.table({("top", "slow_cold"): {"pout_dbm": 10.57}})
    row = next(line for line in text.splitlines() if line.startswith("| Pout"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[2] == "10.57"
    assert cells[3:] == ["not printed"] * (len(crossings.CROSSINGS) - 1)


def test_schematic_cells_are_read_in_any_order():
    line = "Not a sign-off. Schematic of pa_input, pa_taper, pa_bias; runs in build/x/spec"
    assert crossings.schematic_cells(line) == {"pa_bias", "pa_input", "pa_taper"}
    assert crossings.schematic_cells("Not a sign-off. Layout of everything") == set()


def test_crossing_temperatures_match_their_words():
    for name, _, settings, words in crossings.CROSSINGS:
        assert f"{crossings.CROSSING_TEMPS[name]} C" in words.split(", ")


def test_loadpull_keeps_the_crossing_temperature():
    assert crossings.bench_settings([], -40) == ["temp=-40", "load_phase=180"]
    assert crossings.bench_settings(["vdd=1.62", "vdrain=1.28"], 85) == [
        "vdd=1.62", "vdrain=1.28", "temp=85", "load_phase=180"]
    assert crossings.bench_settings(["temp=85"], -40) == ["temp=85", "load_phase=180"]
