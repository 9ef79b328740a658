"""Measurements of the enable's benches and the carrier-stop bench, on records with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from test_measure import F0, PERIOD, axis, gate, sine_for_dbm, write  # noqa: E402

STEP = 2e-12


# helpers of the enable's measurements

def test_cycle_duties_of_a_known_square():
    time = axis(20 * PERIOD, STEP)
    square = gate(time, fall_ps=1, rise_ps=1, duty=0.4)
    duties = measure.cycle_duties(time, square, 0.9, 2 * PERIOD, F0, 10)
    assert duties == pytest.approx(40, abs=0.5)


@pytest.mark.parametrize("values, expected", [
    ([5, 0.5, 2, 0.1, 0.2], 3),
    ([0.1, -0.2, 0.3], 0),
    ([0.1, 0.2, -3.0, 0.1, 0.1], 3),
])
def test_settled_from(values, expected):
    assert measure.settled_from(np.array(values), 1.0) == expected


def test_settled_from_a_last_value_outside_is_none():
    assert measure.settled_from(np.array([0.1, 0.2, 2.0]), 1.0) is None


# enable_off

def write_off(folder, pout_dbm=-50.0, currents=(2e-6, 5e-6, 8e-6), early=0.0):
    time = axis(20e-9, STEP)
    early_part = np.where(time < 10e-9, early, 0.0)
    idrain, idrv, idda = (value + early_part for value in currents)
    return write(folder / "enable_off.dat", time, out=sine_for_dbm(pout_dbm, time, F0),
                 vds=np.full_like(time, 1.35), vgate=np.zeros_like(time), vdrvg=np.full_like(time, 0.1),
                 idrain=idrain, idrv=idrv, idda=idda)


def test_off_figures_of_known_records(tmp_path):
    write_off(tmp_path)
    figures = measure.measure_enable_off(tmp_path)
    assert figures["pout_off_dbm"] == pytest.approx(-50, abs=0.05)
    assert figures["idrain_off_ua"] == pytest.approx(2, rel=1e-3)
    assert figures["idrv_off_ua"] == pytest.approx(5, rel=1e-3)
    assert figures["idda_off_ua"] == pytest.approx(8, rel=1e-3)


def test_off_currents_before_the_window_do_not_count(tmp_path):
    write_off(tmp_path, early=1e-3)
    assert measure.measure_enable_off(tmp_path)["idda_off_ua"] == pytest.approx(8, rel=1e-3)


def test_off_without_its_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.measure_enable_off(tmp_path)


def test_off_with_a_garbled_line_fails(tmp_path):
    path = write_off(tmp_path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.measure_enable_off(tmp_path)


# enable_ready

T_EN = 5e-9
T_MEAS = 60e-9
T_CUT = 70e-9


def write_ready(folder, t_release=20e-9, t_armed=30e-9, pout_b=11.8, duty_b=0.5, t_duty=None,
                t_en=T_EN, after_ma=0.3, kick=None):
    """Stage b's gate starts at t_release and its duty equals stage a's from t_duty; its sense
    node comes to stage a's at t_armed; its VDDA falls at T_CUT in 10 ns."""
    time = axis(200e-9, STEP)
    gate_a = gate(time, fall_ps=20, rise_ps=20, duty=0.5)
    gate_b = np.where(time < t_release, 0.0, gate(time, fall_ps=20, rise_ps=20, duty=duty_b))
    if t_duty is not None:
        gate_b = np.where(time < t_duty, gate_b, gate_a)
    sense_a = np.full_like(time, 0.9)
    sense_b = np.interp(time, [0, t_en, t_armed], [0.4, 0.4, 0.9])
    out_a = sine_for_dbm(12.0, time, F0)
    out_b = sine_for_dbm(pout_b, time, F0)
    vds = 4 * np.abs(np.sin(np.pi * F0 * time))
    if kick is not None:
        vds = vds + kick * np.exp(-((time - 150e-9) / 50e-12) ** 2)
    vdda = np.interp(time, [0, T_CUT, T_CUT + 10e-9], [1.8, 1.8, 0.0])
    idrain = np.where(time < T_CUT + 40e-9, 5e-3, after_ma * 1e-3) * np.sign(np.sin(OMEGA_HALF * time) + 0.5)
    return write(folder / "enable_ready.dat", time, out_a=out_a, out_b=out_b, gate_a=gate_a,
                 gate_b=gate_b, sense_a=sense_a, sense_b=sense_b, vds=vds,
                 vdrv=np.full_like(time, 1.8), vdda=vdda, idrain=idrain,
                 t_en=np.full_like(time, t_en), t_meas=np.full_like(time, T_MEAS),
                 t_ready=np.full_like(time, 200e-9))


OMEGA_HALF = np.pi * F0


@pytest.mark.parametrize("t_release, t_armed, expected_ns", [
    (20e-9, 30e-9, 25), (30e-9, 20e-9, 25),
])
def test_ready_is_the_later_of_duty_and_hold(tmp_path, t_release, t_armed, expected_ns):
    write_ready(tmp_path, t_release=t_release, t_armed=t_armed)
    figures = measure.measure_enable_ready(tmp_path)
    assert figures["ready_ns"] == pytest.approx(expected_ns, abs=1.0)
    assert figures["duty_ready_ns"] == pytest.approx(t_release * 1e9 - 5, abs=1.0)


def test_ready_waits_for_the_duty_to_come_within_a_point(tmp_path):
    write_ready(tmp_path, t_release=15e-9, t_armed=16e-9, duty_b=0.45, t_duty=40e-9)
    assert measure.measure_enable_ready(tmp_path)["ready_ns"] == pytest.approx(35, abs=1.0)


def test_ready_pout_gap_and_peaks(tmp_path):
    write_ready(tmp_path, kick=2.0)
    figures = measure.measure_enable_ready(tmp_path)
    assert figures["pout_gap_db"] == pytest.approx(0.2, abs=0.01)
    assert figures["pout_enabled_dbm"] == pytest.approx(11.8, abs=0.01)
    assert figures["vds_peak_v"] == pytest.approx(6.0, abs=0.05)
    assert figures["vdrain_current_after_ma"] == pytest.approx(0.3, rel=0.01)


def test_ready_never_reached_fails(tmp_path):
    write_ready(tmp_path, t_armed=100e-9)
    with pytest.raises(measure.MeasureError, match="rest"):
        measure.measure_enable_ready(tmp_path)


def test_ready_with_a_time_that_moves_fails(tmp_path):
    path = write_ready(tmp_path)
    data = np.loadtxt(path, skiprows=1)
    data[5, -3] = 6e-9
    header = path.read_text().splitlines()[0]
    np.savetxt(path, data, fmt="% .10e", header=header, comments="")
    with pytest.raises(measure.MeasureError, match="t_en"):
        measure.measure_enable_ready(tmp_path)


# enable_toggle

def write_toggle(folder, fall=100e-9, rise2=200e-9, stop=300e-9, before_ma=5.0, after_ma=0.2):
    time = axis(stop, STEP)
    en = np.interp(time, [0, 5e-9, 6e-9, fall, fall + 1e-9, rise2, rise2 + 1e-9],
                   [0, 0, 1.8, 1.8, 0, 0, 1.8])
    idrain = np.where(time < fall + 40e-9, before_ma, after_ma) * 1e-3
    vgate = gate(time, fall_ps=20, rise_ps=20, duty=0.5)
    return write(folder / "enable_toggle.dat", time, en=en, vds=np.full_like(time, 1.2),
                 vgate=vgate, vdrv=np.full_like(time, 1.8), idrain=-idrain)


def test_toggle_current_from_50_ns_after_the_fall(tmp_path):
    write_toggle(tmp_path)
    figures = measure.measure_enable_toggle(tmp_path)
    assert figures["vdrain_current_off_ma"] == pytest.approx(0.2, rel=1e-3)
    assert figures["vds_peak_v"] == pytest.approx(1.2)


def test_toggle_current_window_is_after_the_fall_not_the_rise(tmp_path):
    write_toggle(tmp_path, before_ma=0.2, after_ma=5.0)
    assert measure.measure_enable_toggle(tmp_path)["vdrain_current_off_ma"] == pytest.approx(5.0, rel=1e-3)


def test_toggle_without_a_fall_fails(tmp_path):
    write_toggle(tmp_path, fall=400e-9, rise2=450e-9)
    with pytest.raises(measure.MeasureError, match="falls"):
        measure.measure_enable_toggle(tmp_path)


def test_toggle_rising_again_too_soon_fails(tmp_path):
    write_toggle(tmp_path, rise2=140e-9)
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.measure_enable_toggle(tmp_path)


# carrier_stop

def write_stop(folder, t_cut=21e-9, stop=130e-9, peak=6.0, after_ma=0.05):
    time = axis(stop, STEP)
    vds = np.where(time < t_cut, 4 * np.abs(np.sin(np.pi * F0 * time)), 1.3)
    vds = vds + (peak - 1.3) * np.exp(-((time - t_cut - 1e-9) / 30e-12) ** 2)
    idrain = np.where(time < t_cut + 100e-9, 3.0, after_ma) * 1e-3
    return write(folder / "carrier_stop.dat", time, vds=vds, vgate=np.zeros_like(time),
                 vdrv=np.full_like(time, 1.8), idrain=idrain, t_cut=np.full_like(time, t_cut))


@pytest.mark.parametrize("peak", [6.0, 4.5])
def test_stop_peaks_of_a_known_record(tmp_path, peak):
    write_stop(tmp_path, peak=peak)
    figures = measure.measure_carrier_stop(tmp_path)
    assert figures["vds_peak_v"] == pytest.approx(max(peak, 4.0), abs=0.01)
    assert figures["vds_peak_before_v"] == pytest.approx(4.0, abs=0.01)
    assert figures["vdrain_current_after_ma"] == pytest.approx(0.05, rel=1e-3)


def test_stop_record_too_short_fails(tmp_path):
    write_stop(tmp_path, stop=110e-9)
    with pytest.raises(measure.MeasureError, match="after the stop"):
        measure.measure_carrier_stop(tmp_path)


def test_stop_without_its_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.measure_carrier_stop(tmp_path)
