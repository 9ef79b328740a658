import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "report"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"
STAGE_VALUES = CASES / "pintail_values.csv"
CORE_VALUES = CASES / "pa_core_values.csv"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture
def stage():
    return datasheet.load_config(datasheet.STAGE_CONFIG)


@pytest.fixture
def core():
    return datasheet.load_config(ROOT / "signoff" / "pa_core.toml")


def edited(tmp_path, change, source=STAGE_VALUES):
    """A copy of the project's values file with change applied to its lines."""
    path = tmp_path / "values.csv"
    path.write_text("\n".join(change(source.read_text().splitlines())) + "\n")
    return path


def row_cells(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


# the project's own run

def test_project_values_give_both_tables(stage, core):
    stage_values = datasheet.read_values(STAGE_VALUES, stage)
    core_values = datasheet.read_values(CORE_VALUES, core)
    text = datasheet.generated(stage, stage_values, STAGE_VALUES, [("pa_core", core, core_values, CORE_VALUES)],
                               (2.0, "area"))

    # row, figure, unit, limit, tt, ss_cold, ff_hot, ss_cold_rc_low, source
    pout = row_cells(text, "pout")
    assert pout[2:8] == ["dBm", "at least 10", "12.29 (+2.29)", "11.44 (+1.44)", "12.86 (+2.86)", "11.43 (+1.43)"]
    assert pout[8] == "extracted"
    assert "#### pa_core" in text
    assert row_cells(text, "vds_peak")[4:8] == ["4.752 (+0.748)", "4.246 (+1.25)", "5.123 (+0.377)", "4.256 (+1.24)"]
    assert row_cells(text, "bias_offset")[4:8] == [
        "24.97 (+9.97), sample 5", "28.96 (+14), sample 9", "27.72 (+12.7), sample 5", ""]
    assert row_cells(text, "pae")[3] == "at least 30 (stretch)"
    assert row_cells(text, "vdrv_min")[3:8] == ["none (stretch)", "", "1.58", "", ""]
    assert row_cells(text, "core_gate_fall")[4:] == ["37.22 (+22.8)", "33.43 (+26.6)", "39.38 (+20.6)", "extracted"]
    assert ("Missed: pae at tt, ss_cold, ff_hot, ss_cold_rc_low (stretch); "
            "carrier_stop_vds_peak at ss_cold, ss_cold_rc_low.") in text


def without_model(lines):
    return [line for line in lines if not line.startswith("model_agreement,")]


def test_model_row_of_the_run(stage):
    cells = row_cells(datasheet.table(stage, datasheet.read_values(STAGE_VALUES, stage)), "model_agreement")
    assert cells[4:] == ["0.005595 (+0.994)", "0.04917 (+0.951)", "0.00157 (+0.998)", "0.06187 (+0.938)", "model"]


def test_model_row_without_values_is_not_measured(stage, tmp_path):
    values = datasheet.read_values(edited(tmp_path, without_model), stage)
    cells = row_cells(datasheet.table(stage, values), "model_agreement")
    assert cells[4:] == ["not measured"] * 4 + ["model"]


def test_model_row_with_values_is_printed(stage, tmp_path):
    extra = ["model_agreement,tt,0.42,dB,schematic", "model_agreement,ss_cold,1.3,dB,schematic"]
    path = edited(tmp_path, lambda lines: without_model(lines) + extra)
    cells = row_cells(datasheet.table(stage, datasheet.read_values(path, stage)), "model_agreement")
    assert cells[4:] == ["0.42 (+0.58)", "1.3 (-0.3)", "not measured", "not measured", "model"]


# sources

def test_every_stage_bench_simulates_the_drawn_blocks(stage):
    for bench in ("top", "band", "driver", "idle", "supply", "offset", "bias"):
        assert datasheet.bench_source(stage, bench) == "extracted"


def test_command_bench_takes_its_source_from_its_cells(stage):
    assert datasheet.bench_source(stage, "fingers") == "extracted"
    stage["benches"]["alone"] = {"name": "alone", "command": "true", "cell": "pa_decap"}
    assert datasheet.bench_source(stage, "alone") == "schematic"
    stage["benches"]["bare"] = {"name": "bare", "command": "true"}
    with pytest.raises(datasheet.DatasheetError, match="neither a deck nor cells"):
        datasheet.bench_source(stage, "bare")


def test_bias_loop_copy_holds_no_core(stage):
    loop = [line for line in (ROOT / "benches" / "bias.sp").read_text().splitlines()
            if line.lower().startswith("xloop_")]
    assert loop
    assert not datasheet.instantiated(loop) & {"pa_core", "pa_top"}
    spec = {"figure": "bias.phase_margin_deg"}
    assert datasheet.row_source(stage, spec) == "schematic"
    assert datasheet.row_source(stage, {"figure": "bias.startup_ns"}) == "extracted"


def test_core_without_layout_is_schematic(stage):
    stage["cells"] = {}
    assert datasheet.bench_source(stage, "top") == "schematic"


def test_deck_without_core_is_schematic(stage, tmp_path):
    deck = tmp_path / "alone.sp"
    deck.write_text("* alone\nxdecap a b c d e pa_decap\n.end\n")
    stage["benches"]["alone"] = {"name": "alone", "deck": str(deck)}
    assert datasheet.bench_source(stage, "alone") == "schematic"


# margins and worst picks

def test_margin_of_a_min_and_a_max_limit():
    assert datasheet.margin({"min": 10}, 11.645) == pytest.approx(1.645)
    assert datasheet.margin({"min": 10}, 9.5) == pytest.approx(-0.5)
    assert datasheet.margin({"max": 60}, 47.0) == pytest.approx(13.0)
    assert datasheet.margin({"max": 5.5}, 5.61) == pytest.approx(-0.11)
    assert datasheet.margin({"min": 40, "max": 60}, 52.2) == pytest.approx(7.8)
    assert datasheet.margin({"min": 40, "max": 60}, 44.0) == pytest.approx(4.0)
    assert datasheet.margin({}, 3.0) is None


@pytest.mark.parametrize("spec, low, high, expected", [
    ({"name": "a", "min": 10}, 10.39, 10.68, 10.39),
    ({"name": "b", "max": 1}, 1.65e-5, 1.70e-5, 1.70e-5),
    ({"name": "c", "min": 40, "max": 60}, 49.1, 52.2, 52.2),
    ({"name": "d", "min": 40, "max": 60}, 47.9, 51.0, 47.9),
])
def test_worst_pick_in_both_orders(spec, low, high, expected):
    first = {("tt", 1, ()): low, ("tt", 2, ()): high}
    second = {("tt", 1, ()): high, ("tt", 2, ()): low}
    assert datasheet.worst(spec, first)[1] == expected
    assert datasheet.worst(spec, second)[1] == expected


def test_cell_names_the_worst_sample():
    spec = {"name": "duty", "min": 40, "max": 60}
    values = {("ss_cold", 1, ()): 50.8, ("ss_cold", 5, ()): 52.2, ("ss_cold", 9, ()): 49.7}
    assert datasheet.cell_text(spec, values) == "52.2 (+7.8), sample 5"


# places

def test_places_of_a_crossing_and_of_samples():
    crossing = {"corners": ["ff_hot"], "at": {"temp": -40, "vdrain_rise": "7.1n"}}
    assert datasheet.expected_places(crossing, ["tt", "ff_hot"]) == {
        ("ff_hot", None, (("temp", "-40"), ("vdrain_rise", "7.1n")))}
    mismatch = {"samples": 2}
    assert datasheet.expected_places(mismatch, ["tt", "ff_hot"]) == {("tt", 1, ()), ("tt", 2, ())}
    assert datasheet.parse_where("ff_hot temp=-40 vdrain_rise=7.1n") == (
        "ff_hot", None, (("temp", "-40"), ("vdrain_rise", "7.1n")))
    assert datasheet.parse_where("tt sample 3 vdrain=0.30") == ("tt", 3, (("vdrain", "0.3"),))
    assert datasheet.parse_where("ss_cold_rc_low pin_avail=0.5m sample 12") == (
        "ss_cold_rc_low", 12, (("pin_avail", "0.5m"),))


def test_sample_without_its_number_fails():
    with pytest.raises(datasheet.DatasheetError, match="no sample number"):
        datasheet.parse_where("ss_cold_rc_low pin_avail=0.5m sample")


# inputs that must fail

def test_missing_values_file_fails(stage, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not found"):
        datasheet.read_values(tmp_path / "values.csv", stage)


@pytest.mark.parametrize("change, message", [
    (lambda lines: ["row;where;value;unit;netlist"] + lines[1:], "header"),
    (lambda lines: [], "header"),
    (lambda lines: [line.replace("pout,tt,12.2858,", "pout,tt,eleven,") for line in lines], "not a number"),
    (lambda lines: lines + ["pout,tt,11.6,dBm"], "fields"),
    (lambda lines: [line.replace("pout,ss_cold,11.4439,", "pout,ss_cold,nan,") for line in lines], "nan"),
    (lambda lines: [line.replace("pout,ss_cold,11.4439,", "pout,ss_cold,,") for line in lines], "not a number"),
])
def test_garbled_values_file_fails(stage, tmp_path, change, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(edited(tmp_path, change), stage)


def test_unknown_row_fails(stage, tmp_path):
    path = edited(tmp_path, lambda lines: lines + ["pout_extra,tt,11.6,dBm,schematic"])
    with pytest.raises(datasheet.DatasheetError, match="unknown row 'pout_extra'"):
        datasheet.read_values(path, stage)


def test_row_without_its_value_fails(stage, tmp_path):
    path = edited(tmp_path, lambda lines: [line for line in lines if not line.startswith("gate_fall,ss_cold,")])
    with pytest.raises(datasheet.DatasheetError, match="gate_fall has no value at ss_cold"):
        datasheet.read_values(path, stage)


def test_missing_sample_fails(stage, tmp_path):
    path = edited(tmp_path, lambda lines: [line for line in lines
                                           if not line.startswith("bias_offset,ff_hot sample 7,")])
    with pytest.raises(datasheet.DatasheetError, match="ff_hot sample 7"):
        datasheet.read_values(path, stage)


def test_value_at_a_corner_the_row_skips_fails(stage, tmp_path):
    path = edited(tmp_path, lambda lines: lines + ["dc_power,ff_hot,70,mW,schematic"])
    with pytest.raises(datasheet.DatasheetError, match="does not run"):
        datasheet.read_values(path, stage)


def test_core_row_off_the_layout_fails(core, tmp_path):
    path = edited(tmp_path, lambda lines: [line.replace(",layout", ",schematic") for line in lines], CORE_VALUES)
    with pytest.raises(datasheet.DatasheetError, match="layout"):
        datasheet.read_values(path, core)


def test_drawn_box_rows_stand_at_their_corner(core):
    values = datasheet.read_values(CORE_VALUES, core)
    assert values["core_width"] == {("tt", None, ()): 73.285}
    text = datasheet.table(core, values)
    assert row_cells(text, "core_height")[4:] == ["43.6", "", "", "drawn"]


def test_drawn_box_of_another_cell_fails(core, tmp_path):
    path = edited(tmp_path, lambda lines: [line.replace("bounding box of pa_core", "bounding box of pa_taper")
                                           for line in lines], CORE_VALUES)
    with pytest.raises(datasheet.DatasheetError, match="reads the box of pa_core"):
        datasheet.read_values(path, core)


# the datasheet file

def test_only_the_marked_section_is_replaced():
    text = f"# sheet\n\nhand text\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\nplots\n"
    body = f"{datasheet.BEGIN}\nnew table\n{datasheet.END}"
    assert datasheet.replace_section(text, body) == (
        f"# sheet\n\nhand text\n\n{datasheet.BEGIN}\nnew table\n{datasheet.END}\n\nplots\n")


@pytest.mark.parametrize("text", [
    "no markers\n",
    f"{datasheet.END}\n{datasheet.BEGIN}\n",
    f"{datasheet.BEGIN}\n{datasheet.BEGIN}\n{datasheet.END}\n",
])
def test_missing_or_misplaced_markers_fail(text):
    with pytest.raises(datasheet.DatasheetError, match="marker"):
        datasheet.replace_section(text, "")


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"{datasheet.BEGIN}\n{datasheet.END}\n")
    code = datasheet.main(["--stage-values", str(tmp_path / "none.csv"), "--runs", str(tmp_path),
                           "--datasheet", str(sheet)])
    assert code == 1
    assert "not found" in capsys.readouterr().err
    assert sheet.read_text() == f"{datasheet.BEGIN}\n{datasheet.END}\n"


# area

NETLIST = """* test cell
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='1'
+ pd='2'
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=20 MF=3 m=3
XR1 a b sky130_fd_pr__res_generic_po W=2 L=5 m=1
XR2 a b c sky130_fd_pr__res_high_po_1p41 L=2 mult=1 m=1
xtop a b other_cell
"""


def test_device_areas_of_a_known_netlist(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    devices = datasheet.netlist_devices(path)
    assert [model for model, _ in devices] == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__cap_mim_m3_1",
                                               "sky130_fd_pr__res_generic_po", "sky130_fd_pr__res_high_po_1p41"]
    areas = [datasheet.device_area_um2(*device) for device in devices]
    # two 2 um fingers of 0.15 um with three 0.29 um strips; three 10 x 20 plates
    assert areas == pytest.approx([(2 * 0.44 + 0.29) * 2, 600, 10, 2.82])
    assert datasheet.cell_device_area_um2(path) == pytest.approx(sum(areas))


def test_area_table_scales_by_the_drawn_blocks(tmp_path):
    (tmp_path / "pa_core.spice").write_text("XC a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1\n")
    (tmp_path / "pa_pair.spice").write_text("XC a b sky130_fd_pr__cap_mim_m3_1 W=10 L=20 MF=1 m=1\n")
    (tmp_path / "pa_small.spice").write_text("XC a b sky130_fd_pr__cap_mim_m3_1 W=10 L=5 MF=1 m=1\n")
    top = tmp_path / "top.spice"
    top.write_text("xl a b c d sky130_fd_pr__ind_05_125\n")
    # 300 and 600 um2 drawn over 100 and 200 um2 of devices
    boxes = {"pa_core": (20.0, 15.0), "pa_pair": (30.0, 20.0)}
    ratio, text = datasheet.area_table(["pa_small", "pa_core", "pa_pair"], boxes, tmp_path, top)
    assert ratio == pytest.approx(3.0)
    assert row_cells(text, "pa_small")[:3] == ["pa_small", "50", "150"]
    assert row_cells(text, "pa_core")[:3] == ["pa_core", "100", "300"]
    assert row_cells(text, "pa_pair")[1:4] == ["200", "600", "drawn, 30.00 x 20.00 um (layout/pa_pair.tcl)"]
    assert row_cells(text, "total")[2] == f"{300 + 600 + 150 + 270 * 265:.0f}"


def test_box_of_a_drawn_block_from_its_rows(core):
    values = datasheet.read_values(CORE_VALUES, core)
    assert datasheet.drawn_box("pa_core", core, values) == (73.285, 43.6)
    with pytest.raises(datasheet.DatasheetError, match="no rows for the width and height of pa_other"):
        datasheet.drawn_box("pa_other", core, values)
    del values["core_height"][("tt", None, ())]
    with pytest.raises(datasheet.DatasheetError, match="core_height has 0 values"):
        datasheet.drawn_box("pa_core", core, values)


def test_drawn_blocks_follow_the_layout_scripts(tmp_path):
    (tmp_path / "pa_b.tcl").write_text("")
    (tmp_path / "pa_a.tcl").write_text("")
    (tmp_path / "notes.md").write_text("")
    assert datasheet.drawn_blocks(tmp_path) == ["pa_a", "pa_b"]
    with pytest.raises(datasheet.DatasheetError, match="no block scripts"):
        datasheet.drawn_blocks(tmp_path / "none")


def test_area_fails_on_what_it_cannot_read(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="not found"):
        datasheet.netlist_devices(tmp_path / "missing.spice")
    with pytest.raises(datasheet.DatasheetError, match="no area rule"):
        datasheet.device_area_um2("sky130_fd_pr__npn_05v5_W1p00L1p00", {"l": "1"})
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.device_area_um2("sky130_fd_pr__nfet_01v8", {"l": "0.15", "w": "wide"})
    (tmp_path / "pa_core.spice").write_text("* nothing\n")
    with pytest.raises(datasheet.DatasheetError, match="no devices"):
        datasheet.area_table(["pa_core"], {"pa_core": (1.0, 1.0)}, tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="no drawn block"):
        datasheet.area_table(["pa_core"], {}, tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="no cell of the stage"):
        datasheet.area_table(["pa_core"], {"pa_other": (1.0, 1.0)}, tmp_path)


# supply current

def supply_values(corners):
    rows = [row for _, on, off, disabled in datasheet.SUPPLY_ROWS for row in (on, off, disabled)]
    return {row: {(corner, None, ()): 10.0 * index + position for position, corner in enumerate(corners)}
            for index, row in enumerate(rows)}


def test_supply_table_puts_each_rail_and_carrier_on_its_line():
    config = {"corners": ["tt", "ss_cold"], "path": "case"}
    text = datasheet.supply_table(config, supply_values(config["corners"]))
    lines = text.splitlines()
    assert lines[0] == "| rail | state | tt | ss_cold |"
    assert lines[2] == "| VDRAIN | carrier on | 0 | 1 |"
    assert lines[3] == "| VDRAIN | carrier off | 10 | 11 |"
    assert lines[4] == "| VDRAIN | EN low, +3 dBm carrier | 0.02 | 0.021 |"
    assert lines[9] == "| VDDA | carrier off | 70 | 71 |"


def test_supply_table_fails_without_a_value():
    config = {"corners": ["tt", "ss_cold"], "path": "case"}
    values = supply_values(["tt"])
    with pytest.raises(datasheet.DatasheetError, match="no plain value at ss_cold"):
        datasheet.supply_table(config, values)
    del values["rest_current_vdda"]
    with pytest.raises(datasheet.DatasheetError, match="no row rest_current_vdda"):
        datasheet.supply_table({"corners": ["tt"], "path": "case"}, values)
