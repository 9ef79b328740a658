import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "report"))

import plots  # noqa: E402

MODEL_CASE = ROOT / "tests" / "cases" / "model"

PRINTED = """top tt f0=1.92g: pout_dbm=11.472, drain_eff_pct=57.233, gate_fall_ps=40.3
top tt f0=1.92g temp=-40: pout_dbm=11.762, drain_eff_pct=59.214
row pout, met on the schematic: 11.4723 dBm (at least 10) at tt f0=1.92g
"""


def write_top(path, freq, power_dbm, cycles=40, step=1e-12):
    """A top.dat whose out column is a sine of known power into 50 ohm."""
    time = np.arange(round(cycles / freq / step) + 1) * step
    volts = math.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))
    out = volts * np.sin(2 * np.pi * freq * time + 0.3)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack([time, out]), fmt="% .10e", header=" time out", comments="")
    return path


# band

@pytest.mark.parametrize("carrier", ["1.92g", "1.98g"])
def test_pout_is_taken_at_the_carrier(tmp_path, carrier):
    f0 = plots.carrier_hz(carrier)
    write_top(tmp_path / "top.dat", f0, 11.0)
    assert plots.pout_at_carrier_dbm(tmp_path, f0) == pytest.approx(11.0, abs=0.01)
    # the 1.95 GHz measure of the same record is what the bench's post step prints
    assert abs(plots.pout_at_carrier_dbm(tmp_path, 1.95e9) - 11.0) > 0.1


def test_pout_of_half_the_power_is_3_db_lower(tmp_path):
    write_top(tmp_path / "a" / "top.dat", 1.95e9, 12.0)
    write_top(tmp_path / "b" / "top.dat", 1.95e9, 12.0 - 10 * math.log10(2))
    difference = plots.pout_at_carrier_dbm(tmp_path / "a", 1.95e9) - plots.pout_at_carrier_dbm(tmp_path / "b", 1.95e9)
    assert difference == pytest.approx(3.0103, abs=0.01)


def test_carrier_text():
    assert plots.carrier_hz("1.92g") == 1.92e9
    with pytest.raises(plots.PlotError):
        plots.carrier_hz("1920m")


def test_printed_lines_are_read_by_settings():
    points = plots.printed_points(PRINTED, "tt")
    assert points == {(("f0", "1.92g"),): {"pout_dbm": 11.472, "drain_eff_pct": 57.233, "gate_fall_ps": 40.3},
                      (("f0", "1.92g"), ("temp", "-40")): {"pout_dbm": 11.762, "drain_eff_pct": 59.214}}


def test_missing_or_garbled_printed_line_fails():
    with pytest.raises(plots.PlotError, match="no figures"):
        plots.printed_points(PRINTED, "ss_cold")
    with pytest.raises(ValueError):
        plots.printed_points("top tt: pout_dbm=eleven\n", "tt")
    with pytest.raises(plots.PlotError, match="cannot read 'pout_dbm 11.6'"):
        plots.printed_points("top tt: pout_dbm 11.6\n", "tt")
    with pytest.raises(plots.PlotError, match="cannot read the setting"):
        plots.printed_points("top tt f0: pout_dbm=11.6\n", "tt")


STOPPED_LINE = ("top ss_cold pin_avail=0.2512m: the post of bench top exited with 1: measure.py: error: "
                "top: drain supply power is -0.000255396 mW, no efficiency; see build/x/post.log\n")


def test_a_run_that_never_switched_is_kept_apart_only_when_asked():
    stopped = {}
    points = plots.printed_points(STOPPED_LINE + "top ss_cold pin_avail=0.5m: pout_dbm=11.3\n", "ss_cold", stopped)
    assert points == {(("pin_avail", "0.5m"),): {"pout_dbm": 11.3}}
    assert stopped == {(("pin_avail", "0.2512m"),): "drain supply power is -0.000255396 mW, no efficiency"}
    edges = ("top ss_cold vdrv=1.5: the post of bench top exited with 1: measure.py: error: top: found 4 complete "
             "falling edge(s) in the window, need at least 5; see build/y/post.log\n")
    stopped = {}
    assert plots.printed_points(edges + "top ss_cold vdrv=1.8: pout_dbm=11.4\n", "ss_cold", stopped)
    assert stopped == {(("vdrv", "1.5"),): "found 4 complete falling edge(s) in the window, need at least 5"}
    # without the dict, or with any other failure, the line still fails
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.printed_points(STOPPED_LINE, "ss_cold")
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.printed_points("top ss_cold: the post of bench top exited with 1: measure.py: error: top: "
                             "no carrier in out\n", "ss_cold", {})


def test_stopped_points_leave_the_curves_and_are_named_in_order():
    curves = {"ss_cold": [(-5, {"pout_dbm": 10.98}), (-6, {"stopped": 1.0, "pout_dbm": -83.4})],
              "tt": [(-6, {"pout_dbm": 12.15})]}
    switching, stopped = plots.switching_points(curves, lambda corner, dbm: f"{corner} at {dbm:+d} dBm")
    assert switching == {"ss_cold": [(-5, {"pout_dbm": 10.98})], "tt": [(-6, {"pout_dbm": 12.15})]}
    assert stopped == ["ss_cold at -6 dBm"]


def test_run_folder_needs_its_waveforms(tmp_path):
    write_top(tmp_path / "spec" / "top" / "tt_f0_1.93g_temp_85.0" / "top.dat", 1.93e9, 11.0, cycles=2)
    folder = plots.run_folder(tmp_path, "tt", (("f0", "1.93g"), ("temp", "85.0")))
    assert folder == tmp_path / "spec" / "top" / "tt_f0_1.93g_temp_85.0"
    with pytest.raises(plots.PlotError, match="not found"):
        plots.run_folder(tmp_path, "tt", ())


def test_sim_command_sweeps_on_the_cut_configuration():
    command = plots.sim_command("ss_cold", "build/x", {"f0": ["1.92g", "1.95g"], "temp": ["85"]}, jobs=2)
    assert command[:4] == ["signoff", "sim", "-j", "2"]
    assert command[4] == str(plots.PLOT_CONFIG)
    assert command[-4:] == ["--at", "f0=1.92g,1.95g", "--at", "temp=85"]
    assert plots.command_text("tt", {"vdrv": ["1.5", "1.8"]}) == "top --corner tt --at vdrv=1.5,1.8"


def test_cut_configuration_keeps_no_row_of_the_project(tmp_path, monkeypatch):
    config = tmp_path / "stage.toml"
    config.write_text('include = "x"\n[[bench]]\nname = "top"\n# the project\'s own rows\n[[spec]]\nname = "own"\n')
    monkeypatch.setattr(plots, "CONFIG", str(config))
    monkeypatch.setattr(plots, "PLOT_CONFIG", tmp_path / "plots.toml")
    text = plots.plot_config().read_text()
    assert 'name = "top"' in text and "own" not in text
    config.write_text('include = "x"\n[[spec]]\nname = "own"\n')
    with pytest.raises(plots.PlotError, match="no line"):
        plots.plot_config()


def test_input_levels_are_milliwatts():
    assert plots.dbm_to_watts_text(0) == "1m"
    assert plots.dbm_to_watts_text(-3) == "0.5012m"
    assert plots.dbm_to_watts_text(3) == "1.995m"


def test_curves_plot_is_a_small_png(tmp_path):
    png = tmp_path / "curves.png"
    curves = {"tt": [(1.6, {"pout_dbm": 12.0}), (1.5, {"pout_dbm": 11.0})],
              "ss_cold": [(1.5, {"pout_dbm": 10.5}), (1.6, {"pout_dbm": 11.2})]}
    plots.plot_curves(curves, png, "VDRV (V)", [("pout_dbm", "Pout (dBm)", 10)], "case")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 5_000 < png.stat().st_size < 200_000


# model

def model_copy(tmp_path):
    folder = tmp_path / "model"
    shutil.copytree(MODEL_CASE, folder)
    return folder


def test_model_plot_from_the_case_files(tmp_path):
    png = tmp_path / "model.png"
    plots.plot_model(MODEL_CASE, png, "case")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 10_000 < png.stat().st_size < 200_000


def test_model_is_read_by_corner():
    model = plots.read_model(MODEL_CASE)
    assert list(model) == ["tt", "ss_cold"]
    assert model["tt"]["fit"]["pout_mw"] == (0.2, 0.5, 7.6)
    assert [row["vdrain"] for row in model["ss_cold"]["stage"]] == [0.3, 0.8, 1.35]
    assert plots.parabola(model["tt"]["fit"]["pout_mw"], 1.0) == pytest.approx(8.3)
    assert plots.dbm(10.0) == pytest.approx(10.0)
    with pytest.raises(plots.PlotError, match="no dBm"):
        plots.dbm([1.0, -0.1])


def test_efficiency_from_the_two_parabolas():
    fit = {"pout_mw": (0.0, 0.0, 8.0), "idrain_ma": (0.0, 20.0, 0.0)}
    # 8 mW at 1 V from 20 mA is 40%; at 0.5 V, 2 mW from 10 mA at 0.5 V is 40% too
    assert plots.fitted_efficiency_pct(fit, np.array([1.0, 0.5])) == pytest.approx([40.0, 40.0])
    fit["idrain_ma"] = (2.0, 20.0, 0.0)
    assert plots.fitted_efficiency_pct(fit, np.array([1.0]))[0] == pytest.approx(100 * 8 / 22)


def stage_rows(errors):
    return {"tt": {"stage": [{"vdrain": volts, "eff_error_pct": error} for volts, error in errors]}}


def test_efficiency_holds_above_the_last_miss_in_both_orders():
    assert plots.efficiency_holds_from(stage_rows([(0.3, 9.0), (0.5, 1.0), (0.8, 0.5)])) == 0.5
    assert plots.efficiency_holds_from(stage_rows([(0.8, 0.5), (0.5, -9.0), (0.3, 1.0)])) == 0.8
    assert plots.efficiency_holds_from(stage_rows([(0.3, 4.0), (0.8, -4.0)])) == 0.3
    with pytest.raises(plots.PlotError, match="highest check point"):
        plots.efficiency_holds_from(stage_rows([(0.3, 1.0), (0.8, 6.0)]))


def test_ampm_plot_from_the_case_files(tmp_path):
    png = tmp_path / "ampm.png"
    plots.plot_ampm(MODEL_CASE, png, "case")
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert 10_000 < png.stat().st_size < 200_000


@pytest.mark.parametrize("name", ["fit.csv", "compare.csv", "sweep_ss_cold.csv"])
def test_model_file_missing_fails(tmp_path, name):
    folder = model_copy(tmp_path)
    (folder / name).unlink()
    with pytest.raises(plots.PlotError, match="not found"):
        plots.read_model(folder)


@pytest.mark.parametrize("name, column", [
    ("fit.csv", "a2"), ("compare.csv", "eff_stage_pct"), ("compare.csv", "phase_stage_deg"),
    ("sweep_tt.csv", "pout_dbm"), ("sweep_tt.csv", "phase_deg")])
def test_model_column_missing_fails(tmp_path, name, column):
    folder = model_copy(tmp_path)
    path = folder / name
    lines = path.read_text().splitlines()
    index = lines[0].split(",").index(column)
    path.write_text("\n".join(",".join(field for position, field in enumerate(line.split(","))
                                       if position != index) for line in lines) + "\n")
    with pytest.raises(plots.PlotError, match=f"missing column.*{column}"):
        plots.read_model(folder)


def test_model_garbled_value_fails(tmp_path):
    folder = model_copy(tmp_path)
    path = folder / "sweep_tt.csv"
    path.write_text(path.read_text().replace("0.30,0.350", "0.30,low"))
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_model(folder)


def test_model_fit_of_one_quantity_missing_fails(tmp_path):
    folder = model_copy(tmp_path)
    path = folder / "fit.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("ss_cold,idrain_ma")))
    with pytest.raises(plots.PlotError, match="no idrain_ma fit at ss_cold"):
        plots.read_model(folder)


def test_model_target_says_what_is_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "MODEL", tmp_path / "model")
    with pytest.raises(plots.PlotError, match="build the model first"):
        plots.make_model()


def test_sweep_points_are_written_in_order(tmp_path):
    path = tmp_path / "points.csv"
    figures = {"pout_dbm": 12.0, "drain_eff_pct": 60.0, "pae_pct": 25.0, "gate_fall_ps": 40.0}
    plots.write_points(path, "vdrv", {"tt": [(1.8, figures), (1.5, {**figures, "pout_dbm": 11.5})]})
    assert path.read_text().splitlines() == [
        "curve,vdrv,pout_dbm,drain_eff_pct,pae_pct,gate_fall_ps",
        "tt,1.5,11.5000,60.0000,25.0000,40.0000",
        "tt,1.8,12.0000,60.0000,25.0000,40.0000"]
