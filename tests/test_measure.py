import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

F0 = 1.95e9
PERIOD = 1 / F0
OMEGA = 2 * np.pi * F0
STEP = 1e-12


# synthetic records

def write(path, time, **columns):
    """Write columns the way ngspice wrdata does with wr_vecnames and wr_singlescale."""
    names = ["time", *columns]
    header = "".join(f" {name:<17}" for name in names)
    data = np.column_stack([time, *columns.values()])
    np.savetxt(path, data, fmt="% .10e", delimiter=" ", header=header, comments="")
    return path


def axis(stop, step=STEP):
    return np.arange(round(stop / step) + 1) * step


def sine_for_dbm(power_dbm, time, freq, phase=0.0):
    volts = math.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))
    return volts * np.sin(2 * np.pi * freq * time + phase)


def gate(time, fall_ps=30, rise_ps=80, duty=0.4, period=PERIOD, low=0.0, high=1.8,
         slow=None, slow_fall_ps=None, slow_rise_ps=None):
    """Trapezoid whose 10-90% times and 50% duty are exactly the arguments.

    A cycle listed in `slow` gets the slow fall or rise time instead.
    """
    breakpoints, levels = [], []
    for cycle in range(int(time[-1] / period) + 2):
        start = cycle * period
        fall = (slow_fall_ps if slow_fall_ps and cycle in (slow or ()) else fall_ps) * 1e-12 / 0.8
        rise = (slow_rise_ps if slow_rise_ps and cycle in (slow or ()) else rise_ps) * 1e-12 / 0.8
        fall_start = start + rise / 2 + duty * period - fall / 2
        breakpoints += [start, start + rise, fall_start, fall_start + fall]
        levels += [low, high, high, low]
    return np.interp(time, breakpoints, levels)


def window_cycles(time, period=PERIOD):
    """Indices of the carrier cycles lying wholly inside the last 10 periods."""
    start = time[-1] - 10 * period
    return list(range(math.ceil(start / period), int(time[-1] / period)))


def top_columns(time):
    return {
        "out": (sine_for_dbm(10.0, time, F0, phase=0.3) + 0.2 + 0.3 * np.sin(2 * OMEGA * time)
                + 0.01 * np.cos(3 * OMEGA * time + 0.5)),
        "vds": 1.5 + 1.5 * np.sin(OMEGA * time),
        "vgate": gate(time),
        "pgnd": 0.001 + 0.02 * np.cos(OMEGA * time + 0.4) + 0.005 * np.sin(2 * OMEGA * time + 1.0),
        "vdda": 1.8 + 0.003 * np.sin(OMEGA * time + 0.7) + 0.01 * np.sin(2 * OMEGA * time),
        "vdrv": 1.6 + 0.03 * np.cos(OMEGA * time),
        "pdrain": 0.030 + 0.01 * np.cos(2 * OMEGA * time),
        "pdrv": 0.005 + 0.002 * np.sin(OMEGA * time),
        "pdda": np.full_like(time, 0.002),
        "drv": gate(time, low=1.8, high=0.0),
        "pin_avail": np.full_like(time, 1e-3),
        "idrain": 0.020 + 0.01 * np.cos(2 * OMEGA * time),
        "idrv": 0.012 + 0.004 * np.sin(OMEGA * time),
        "idda": np.full_like(time, 0.9e-3),
    }


def write_top(folder, stop=12e-9, **changes):
    time = axis(stop)
    columns = top_columns(time)
    for name, make in changes.items():
        columns[name] = make(time)
    write(folder / "top.dat", time, **columns)
    return folder


@pytest.fixture(scope="module")
def top(tmp_path_factory):
    return measure.measure_top(write_top(tmp_path_factory.mktemp("top")))


# top bench

def test_pout_of_a_known_sine(top):
    assert top["pout_dbm"] == pytest.approx(10.0, abs=0.01)


def test_supply_powers_are_window_means(top):
    assert top["pdrain_mw"] == pytest.approx(30.0, abs=0.01)
    assert top["pdrv_mw"] == pytest.approx(5.0, abs=0.01)
    assert top["pdda_mw"] == pytest.approx(2.0, abs=0.01)
    assert top["pdc_mw"] == pytest.approx(37.0, abs=0.02)


def test_efficiencies(top):
    assert top["drain_eff_pct"] == pytest.approx(100 * 10 / 30, abs=0.05)
    assert top["pae_pct"] == pytest.approx(100 * (10 - 1) / 37, abs=0.05)


def test_pae_input_power_is_a_keyword():
    assert measure.pae_pct(0.010, 0.030, 0.005, 0.002, pin_w=0.002) == pytest.approx(100 * 8 / 37)


def test_gate_figures_of_top(top):
    assert top["gate_fall_ps"] == pytest.approx(30.0, abs=0.05)
    assert top["gate_rise_ps"] == pytest.approx(80.0, abs=0.05)
    assert top["duty_pct"] == pytest.approx(40.0, abs=0.05)


def test_ground_and_supply_ripple(top):
    assert top["pgnd_f0_v"] == pytest.approx(0.02, abs=1e-5)
    assert top["pgnd_2f0_v"] == pytest.approx(0.005, abs=1e-5)
    assert top["vdda_ripple_v"] == pytest.approx(0.003, abs=1e-5)


def test_least_vdrv_of_a_known_ripple(top):
    assert top["vdrv_min_v"] == pytest.approx(1.57, abs=1e-4)


def test_vdrv_dip_before_the_window_does_not_count(tmp_path):
    def vdrv(time):
        return np.where(np.abs(time - 2e-9) < 20e-12, 1.2, 1.6 + 0.03 * np.cos(OMEGA * time))

    figures = measure.measure_top(write_top(tmp_path, vdrv=vdrv))
    assert figures["vdrv_min_v"] == pytest.approx(1.57, abs=1e-4)


@pytest.mark.parametrize("first, second", [(1.50, 1.45), (1.45, 1.50)])
def test_deepest_vdrv_dip_in_the_window(tmp_path, first, second):
    def vdrv(time):
        level = np.full_like(time, 1.6)
        level[np.abs(time - 10.0e-9) < 10e-12] = first
        level[np.abs(time - 11.5e-9) < 10e-12] = second
        return level

    figures = measure.measure_top(write_top(tmp_path, vdrv=vdrv))
    assert figures["vdrv_min_v"] == pytest.approx(1.45, abs=1e-6)


def test_steady_output_has_settled(top):
    assert top["settle_db"] == pytest.approx(0.0, abs=0.01)


def test_vds_peak_before_the_window_counts_for_the_run_only(tmp_path):
    def vds(time):
        return np.where(np.abs(time - 2e-9) < 5e-12, 6.2, 1.5 + 1.5 * np.sin(OMEGA * time))

    figures = measure.measure_top(write_top(tmp_path, vds=vds))
    assert figures["vds_peak_v"] == pytest.approx(6.2, abs=1e-6)
    assert figures["vds_peak_settled_v"] == pytest.approx(3.0, abs=1e-3)


def test_vds_peak_inside_the_window(tmp_path):
    def vds(time):
        return np.where(np.abs(time - 11.5e-9) < 5e-12, 4.4, 1.5 + 1.5 * np.sin(OMEGA * time))

    figures = measure.measure_top(write_top(tmp_path, vds=vds))
    assert figures["vds_peak_v"] == pytest.approx(4.4, abs=1e-6)
    assert figures["vds_peak_settled_v"] == pytest.approx(4.4, abs=1e-6)


@pytest.mark.parametrize("before, after", [(0.8, 1.0), (1.0, 0.8)])
def test_settle_is_the_step_between_windows(tmp_path, before, after):
    boundary = 12e-9 - 10 * PERIOD

    def out(time):
        return np.where(time < boundary, before, after) * np.sin(OMEGA * time)

    figures = measure.measure_top(write_top(tmp_path, out=out))
    assert figures["settle_db"] == pytest.approx(20 * math.log10(1.0 / 0.8), abs=0.01)


def drain_against_gate(time, at_turn_on=0.4):
    """Drain sine that passes at_turn_on at the gate's rising 50% points and 1.105 V at its falling ones."""
    rising_50 = 80e-12 / 0.8 / 2
    return at_turn_on + 1.2 * np.sin(OMEGA * (time - rising_50))


def test_vds_at_turn_on_reads_the_rising_gate(tmp_path):
    figures = measure.measure_top(write_top(tmp_path, vds=drain_against_gate))
    assert figures["vds_turn_on_v"] == pytest.approx(0.4, abs=2e-3)


@pytest.mark.parametrize("where", [1, -2])
def test_vds_at_turn_on_is_the_worst_cycle(tmp_path, where):
    time = axis(12e-9)
    late = window_cycles(time)[where] * PERIOD + 80e-12 / 0.8 / 2

    def vds(time):
        bump = np.where(np.abs(time - late) < 20e-12, 0.5, 0.0)
        return drain_against_gate(time) + bump

    figures = measure.measure_top(write_top(tmp_path, vds=vds))
    assert figures["vds_turn_on_v"] == pytest.approx(0.9, abs=2e-3)


def test_vds_at_turn_on_needs_gate_edges():
    time = axis(2e-9)
    with pytest.raises(measure.MeasureError):
        measure.vds_at_turn_on(time, gate(time), np.zeros_like(time))
    with pytest.raises(measure.MeasureError):
        measure.vds_at_turn_on(time, np.full_like(time, 1.8), np.zeros_like(time))


def test_no_output_fails_rather_than_minus_infinity(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.measure_top(write_top(tmp_path, out=np.zeros_like))


# harmonics at the port

def test_harmonics_of_the_top_record(top):
    # 1 V at f0, 0.3 V at 2f0 and 10 mV at 3f0
    assert top["h2_dbc"] == pytest.approx(20 * math.log10(0.3), abs=0.01)
    assert top["h3_dbc"] == pytest.approx(-40.0, abs=0.01)


def harmonic_sum(time, h2_dbc, h3_dbc, carrier=1.6):
    return (carrier * np.sin(OMEGA * time + 0.7)
            + carrier * 10 ** (h2_dbc / 20) * np.cos(2 * OMEGA * time - 1.1)
            + carrier * 10 ** (h3_dbc / 20) * np.sin(3 * OMEGA * time + 2.0))


@pytest.mark.parametrize("h2, h3", [(-17.8, -37.5), (-37.5, -17.8)])
def test_harmonics_of_a_known_sum(tmp_path, h2, h3):
    figures = measure.measure_top(write_top(tmp_path, out=lambda time: harmonic_sum(time, h2, h3)))
    assert figures["h2_dbc"] == pytest.approx(h2, abs=0.01)
    assert figures["h3_dbc"] == pytest.approx(h3, abs=0.01)


def test_harmonics_before_the_window_do_not_count(tmp_path):
    boundary = 12e-9 - 10 * PERIOD

    def out(time):
        return np.where(time < boundary, harmonic_sum(time, -6.0, -6.0), harmonic_sum(time, -20.0, -30.0))

    figures = measure.measure_top(write_top(tmp_path, out=out))
    assert figures["h2_dbc"] == pytest.approx(-20.0, abs=0.01)
    assert figures["h3_dbc"] == pytest.approx(-30.0, abs=0.01)


def test_harmonic_without_a_carrier_fails():
    time = axis(6e-9)
    with pytest.raises(measure.MeasureError, match="fundamental"):
        measure.harmonic_dbc(time, np.zeros_like(time), F0, 2)


# supply currents with the carrier on

def test_supply_currents_are_window_means(top):
    assert top["idrain_ma"] == pytest.approx(20.0, abs=0.01)
    assert top["idrv_ma"] == pytest.approx(12.0, abs=0.01)
    assert top["idda_ma"] == pytest.approx(0.9, abs=1e-4)


def test_supply_current_before_the_window_does_not_count(tmp_path):
    boundary = 12e-9 - 10 * PERIOD

    def idrv(time):
        return np.where(time < boundary, 0.050, 0.012 + 0.004 * np.sin(OMEGA * time))

    def idda(time):
        return np.where(time < boundary, -0.004, 0.9e-3)

    figures = measure.measure_top(write_top(tmp_path, idrv=idrv, idda=idda))
    assert figures["idrv_ma"] == pytest.approx(12.0, abs=0.01)
    assert figures["idda_ma"] == pytest.approx(0.9, abs=1e-4)


# available input power

def test_pae_counts_the_input_power_the_deck_wrote(tmp_path):
    figures = measure.measure_top(write_top(tmp_path, pin_avail=lambda time: np.full_like(time, 0.5e-3)))
    assert figures["pin_avail_mw"] == pytest.approx(0.5, rel=1e-9)
    assert figures["pae_pct"] == pytest.approx(100 * (10 - 0.5) / 37, abs=0.05)


def test_input_power_of_the_default_deck(top):
    assert top["pin_avail_mw"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("level", [0.0, -1e-3])
def test_input_power_not_positive_fails(tmp_path, level):
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.measure_top(write_top(tmp_path, pin_avail=lambda time: np.full_like(time, level)))


@pytest.mark.parametrize("first, second", [(1e-3, 0.5e-3), (0.5e-3, 1e-3)])
def test_input_power_that_changes_fails(tmp_path, first, second):
    def pin_avail(time):
        return np.where(time < 6e-9, first, second)

    with pytest.raises(measure.MeasureError, match="not constant"):
        measure.measure_top(write_top(tmp_path, pin_avail=pin_avail))


# switch gate against the on-chip rails

def high_plateau(cycle):
    return (cycle + 0.25) * PERIOD


def low_plateau(cycle):
    return (cycle + 0.8) * PERIOD


def pulses(time, base, *events):
    """base with its value set to level for 10 ps around each (when, level)."""
    value = base.copy()
    for when, level in events:
        value[np.abs(time - when) < 5e-12] = level
    return value


@pytest.mark.parametrize("over, under", [(0.06, 0.04), (0.04, 0.06)])
def test_gate_excursion_is_the_larger_of_the_two(tmp_path, over, under):
    def vgate(time):
        # the rise above VDRV comes before the window, the dip below PGND inside it
        return pulses(time, gate(time, high=1.78), (high_plateau(3), 1.8 + over),
                      (low_plateau(window_cycles(time)[-2]), -under))

    figures = measure.measure_top(write_top(tmp_path, vgate=vgate, vdrv=lambda time: np.full_like(time, 1.8)))
    assert figures["gate_over_vdrv_v"] == pytest.approx(over, abs=1e-6)
    assert figures["gate_under_pgnd_v"] == pytest.approx(under, abs=1e-6)
    assert figures["gate_excursion_v"] == pytest.approx(0.06, abs=1e-6)
    assert figures["gate_peak_v"] == pytest.approx(1.8 + over, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.83, 1.86), (1.86, 1.83)])
def test_gate_over_vdrv_is_the_highest_rise(tmp_path, first, second):
    def vgate(time):
        return pulses(time, gate(time, high=1.78), (high_plateau(4), first), (high_plateau(20), second))

    figures = measure.measure_top(write_top(tmp_path, vgate=vgate, vdrv=lambda time: np.full_like(time, 1.8)))
    assert figures["gate_over_vdrv_v"] == pytest.approx(0.06, abs=1e-6)
    assert figures["gate_peak_v"] == pytest.approx(1.86, abs=1e-6)


def test_gate_over_vdrv_is_taken_at_each_instant(tmp_path):
    # VDRV sags to 1.7 V under a gate at 1.78 V, while the gate's own peak of 1.82 V meets VDRV at 1.8 V
    def vgate(time):
        return pulses(time, gate(time, high=1.78), (high_plateau(4), 1.82))

    def vdrv(time):
        return pulses(time, np.full_like(time, 1.8), (high_plateau(20), 1.7))

    figures = measure.measure_top(write_top(tmp_path, vgate=vgate, vdrv=vdrv))
    assert figures["gate_over_vdrv_v"] == pytest.approx(0.08, abs=1e-6)
    assert figures["gate_peak_v"] == pytest.approx(1.82, abs=1e-6)


def test_gate_inside_the_rails_gives_negative_excursions(tmp_path):
    figures = measure.measure_top(write_top(
        tmp_path, vgate=lambda time: gate(time, low=0.05, high=1.7), vdrv=lambda time: np.full_like(time, 1.8)))
    assert figures["gate_over_vdrv_v"] == pytest.approx(-0.1, abs=1e-6)
    assert figures["gate_under_pgnd_v"] == pytest.approx(-0.05, abs=1e-6)
    assert figures["gate_excursion_v"] == pytest.approx(-0.05, abs=1e-6)


@pytest.mark.parametrize("vgate, vdrv, peak", [
    ([0.0, 1.9, -0.05, 1.0], [1.8, 1.8, 1.8, 1.8], 1.9),
    ([0.0, 1.8, -0.15, 1.0], [1.8, 1.8, 1.8, 1.8], 1.95),
    ([0.1, 1.7, 0.2, 1.0], [1.8, 1.9, 2.05, 1.8], 1.85),
])
def test_final_vds_of_nfet_and_pfet(vgate, vdrv, peak):
    figures = measure.final_inverter_stress(np.array(vgate), np.array(vdrv), np.zeros(4))
    assert figures["final_vds_peak_v"] == pytest.approx(peak, abs=1e-9)


@pytest.mark.parametrize("drv, peak", [([0.0, 1.97, -0.05, 1.0], 1.97), ([0.0, 1.8, -0.12, 1.0], 1.92)])
def test_final_vgs_of_nfet_and_pfet(drv, peak):
    figures = measure.final_inverter_stress(np.full(4, 1.0), np.full(4, 1.8), np.array(drv))
    assert figures["final_vgs_peak_v"] == pytest.approx(peak, abs=1e-9)


@pytest.mark.parametrize("kick, expected_vds, expected_vgs", [
    ((1.93, 1.75), 1.93, 1.8),
    ((1.75, 1.93), 1.8, 1.93),
])
def test_final_inverter_peaks_of_the_whole_run(tmp_path, kick, expected_vds, expected_vgs):
    # one pulse on GATE and one on DRV, both before the window
    gate_kick, drv_kick = kick

    def vgate(time):
        return pulses(time, gate(time, high=1.75), (high_plateau(2), gate_kick))

    def drv(time):
        return pulses(time, gate(time, low=1.75, high=0.0), (low_plateau(3), drv_kick))

    figures = measure.measure_top(write_top(tmp_path, vgate=vgate, drv=drv,
                                            vdrv=lambda time: np.full_like(time, 1.8)))
    assert figures["final_vds_peak_v"] == pytest.approx(expected_vds, abs=1e-6)
    assert figures["final_vgs_peak_v"] == pytest.approx(expected_vgs, abs=1e-6)


# gate edges

@pytest.mark.parametrize("where", [1, -2])
def test_worst_fall_whichever_cycle_is_slow(tmp_path, where):
    time = axis(8e-9)
    slow = [window_cycles(time)[where]]
    write(tmp_path / "driver.dat", time, vgate=gate(time, slow=slow, slow_fall_ps=50))
    figures = measure.measure_driver(tmp_path)
    assert figures["gate_fall_ps"] == pytest.approx(50.0, abs=0.05)
    assert figures["gate_rise_ps"] == pytest.approx(80.0, abs=0.05)


@pytest.mark.parametrize("where", [1, -2])
def test_worst_rise_whichever_cycle_is_slow(tmp_path, where):
    time = axis(8e-9)
    slow = [window_cycles(time)[where]]
    write(tmp_path / "driver.dat", time, vgate=gate(time, slow=slow, slow_rise_ps=120))
    figures = measure.measure_driver(tmp_path)
    assert figures["gate_rise_ps"] == pytest.approx(120.0, abs=0.05)
    assert figures["gate_fall_ps"] == pytest.approx(30.0, abs=0.05)


def test_square_duty(tmp_path):
    time = axis(8e-9)
    write(tmp_path / "driver.dat", time, vgate=gate(time, fall_ps=2, rise_ps=2, duty=0.4))
    assert measure.measure_driver(tmp_path)["duty_pct"] == pytest.approx(40.0, abs=0.05)


def test_driver_at_another_carrier(tmp_path):
    time = axis(14e-9)
    write(tmp_path / "driver.dat", time, vgate=gate(time, duty=0.55, period=1e-9))
    lines = run_main(["driver", "--dir", str(tmp_path), "--f0", "1e9"])
    assert lines["duty_pct"] == pytest.approx(55.0, abs=0.05)
    assert lines["gate_fall_ps"] == pytest.approx(30.0, abs=0.05)


def test_core_reads_its_own_file(tmp_path):
    time = axis(8e-9)
    write(tmp_path / "core.dat", time, vgate=gate(time, slow_fall_ps=45, slow=window_cycles(time)[1:2]))
    write(tmp_path / "driver.dat", time, vgate=gate(time))
    lines = run_main(["core", "--dir", str(tmp_path)])
    assert lines["gate_fall_ps"] == pytest.approx(45.0, abs=0.05)
    assert lines["gate_rise_ps"] == pytest.approx(80.0, abs=0.05)


def test_core_without_its_file_fails(tmp_path):
    time = axis(8e-9)
    write(tmp_path / "driver.dat", time, vgate=gate(time))
    with pytest.raises(measure.MeasureError, match="core.dat"):
        measure.measure_core(tmp_path)


def test_plateau_glitch_does_not_start_a_fall(tmp_path):
    time = axis(8e-9)
    vgate = gate(time)
    phase = np.mod(time, PERIOD)
    dip = np.abs(phase - 0.25 * PERIOD) < 10e-12
    vgate[dip] = 1.5
    write(tmp_path / "driver.dat", time, vgate=vgate)
    figures = measure.measure_driver(tmp_path)
    assert figures["gate_fall_ps"] == pytest.approx(30.0, abs=0.05)
    assert figures["gate_rise_ps"] == pytest.approx(80.0, abs=0.05)


def test_undershoot_after_a_fall_does_not_stretch_it(tmp_path):
    time = axis(8e-9)
    vgate = gate(time)
    phase = np.mod(time, PERIOD)
    fall_end = 80e-12 / 0.8 / 2 + 0.4 * PERIOD + 30e-12 / 0.8 / 2
    spike = (phase > fall_end) & (phase < fall_end + 15e-12)
    vgate[spike] = -0.25
    write(tmp_path / "driver.dat", time, vgate=vgate)
    figures = measure.measure_driver(tmp_path)
    assert figures["gate_fall_ps"] == pytest.approx(30.0, abs=0.05)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.5)


def test_too_few_edges_fail(tmp_path):
    time = axis(8e-9)
    write(tmp_path / "driver.dat", time, vgate=gate(time, period=4 * PERIOD))
    with pytest.raises(measure.MeasureError, match="edge"):
        measure.measure_driver(tmp_path)


def test_flat_gate_fails(tmp_path):
    time = axis(8e-9)
    write(tmp_path / "driver.dat", time, vgate=np.full_like(time, 1.8))
    with pytest.raises(measure.MeasureError, match="flat"):
        measure.measure_driver(tmp_path)


# carrier phase

@pytest.mark.parametrize("degrees", [35.0, -35.0, 150.0, -150.0])
def test_carrier_phase_of_a_known_cosine(degrees):
    time = axis(10 * PERIOD)
    value = 0.4 + 2.0 * np.cos(OMEGA * time + np.radians(degrees)) + 0.7 * np.cos(2 * OMEGA * time + 1.0)
    assert measure.carrier_phase_deg(time, value, F0) == pytest.approx(degrees, abs=0.01)


def test_carrier_phase_of_a_sine_lags_a_quarter():
    time = axis(10 * PERIOD)
    assert measure.carrier_phase_deg(time, np.sin(OMEGA * time), F0) == pytest.approx(-90.0, abs=0.01)


def test_carrier_phase_of_a_quarter_period_delay():
    time = axis(10 * PERIOD)
    early = measure.carrier_phase_deg(time, np.cos(OMEGA * time + 0.3), F0)
    late = measure.carrier_phase_deg(time, np.cos(OMEGA * (time - PERIOD / 4) + 0.3), F0)
    assert early - late == pytest.approx(90.0, abs=0.01)


def test_carrier_phase_of_a_window_off_zero():
    time = axis(10 * PERIOD) + 7.3e-9
    assert measure.carrier_phase_deg(time, np.cos(OMEGA * time - 1.2), F0) == pytest.approx(np.degrees(-1.2), abs=0.01)


def test_carrier_phase_of_garbled_records_fails():
    time = axis(10 * PERIOD)
    value = np.cos(OMEGA * time)
    with pytest.raises(measure.MeasureError, match="matching"):
        measure.carrier_phase_deg(time, value[:-5], F0)
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.carrier_phase_deg(time, np.where(time > 2e-9, np.nan, value), F0)
    with pytest.raises(measure.MeasureError, match="periods"):
        measure.carrier_phase_deg(time[:200], value[:200], F0)
    with pytest.raises(measure.MeasureError, match="does not increase"):
        measure.carrier_phase_deg(time[::-1], value, F0)
    with pytest.raises(measure.MeasureError, match="no component"):
        measure.carrier_phase_deg(time, np.full_like(time, 0.9), F0)


# band

def write_band(folder, powers):
    for mhz, power in zip(measure.BAND_MHZ, powers):
        time = axis(6e-9)
        write(folder / f"band_{mhz}.dat", time, out=sine_for_dbm(power, time, mhz * 1e6, phase=0.5))
    return folder


@pytest.mark.parametrize("powers", [(10.0, 10.5, 9.7), (10.5, 9.7, 10.0), (9.7, 10.0, 10.5)])
def test_band_powers_and_flatness(tmp_path, powers):
    figures = measure.measure_band(write_band(tmp_path, powers))
    for mhz, power in zip(measure.BAND_MHZ, powers):
        assert figures[f"pout_{mhz}_dbm"] == pytest.approx(power, abs=0.01)
    assert figures["flatness_db"] == pytest.approx(0.8, abs=0.01)


def test_band_needs_all_three_files(tmp_path):
    write_band(tmp_path, (10.0, 10.0, 10.0))
    (tmp_path / "band_1980.dat").unlink()
    with pytest.raises(measure.MeasureError, match="band_1980"):
        measure.measure_band(tmp_path)


# input range

def write_input_range(folder, ref_dbm, low_dbm):
    time = axis(6e-9)
    write(folder / "input_ref.dat", time, out=sine_for_dbm(ref_dbm, time, F0, phase=0.3))
    write(folder / "input_low.dat", time, out=sine_for_dbm(low_dbm, time, F0, phase=1.1))
    return folder


@pytest.mark.parametrize("ref, low", [(11.0, 10.6), (10.6, 11.0)])
def test_input_range_powers_and_drop(tmp_path, ref, low):
    figures = measure.measure_input_range(write_input_range(tmp_path, ref, low))
    assert figures["pout_ref_dbm"] == pytest.approx(ref, abs=0.01)
    assert figures["pout_low_dbm"] == pytest.approx(low, abs=0.01)
    assert figures["input_drop_db"] == pytest.approx(0.4, abs=0.01)


def test_input_range_needs_both_levels(tmp_path):
    write_input_range(tmp_path, 11.0, 10.8)
    (tmp_path / "input_low.dat").unlink()
    with pytest.raises(measure.MeasureError, match="input_low"):
        measure.measure_input_range(tmp_path)


def test_input_range_rejects_a_garbled_record(tmp_path):
    write_input_range(tmp_path, 11.0, 10.8)
    path = tmp_path / "input_ref.dat"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(measure.MeasureError, match="input_ref"):
        measure.measure_input_range(tmp_path)


# supply impedance

def parallel_rlc(frequency, ohms, henries, farads):
    omega = 2 * np.pi * frequency
    return 1 / np.abs(1 / ohms + 1j * (omega * farads - 1 / (omega * henries)))


def sweep(start=1e6, stop=4e9, per_decade=200):
    return np.logspace(math.log10(start), math.log10(stop),
                       round(per_decade * math.log10(stop / start)) + 1)


def write_supply(folder, frequency, impedance):
    names = ["frequency", "zvdrain"]
    header = "".join(f" {name:<17}" for name in names)
    np.savetxt(folder / "supply.dat", np.column_stack([frequency, impedance]),
               fmt="% .10e", header=header, comments="")
    return folder


def test_supply_peak_of_a_known_resonance(tmp_path):
    # 20 ohm across 1 nH and 35 pF resonates at 850.7 MHz; a taller one at 3 GHz lies above f0
    frequency = sweep()
    impedance = np.maximum(parallel_rlc(frequency, 20, 1e-9, 35e-12),
                           parallel_rlc(frequency, 50, 0.2e-9, 1 / ((2 * np.pi * 3e9) ** 2 * 0.2e-9)))
    figures = measure.measure_supply(write_supply(tmp_path, frequency, impedance))
    assert figures["vdrain_zpeak_ohm"] == pytest.approx(20.0, rel=0.01)
    assert figures["vdrain_zpeak_mhz"] == pytest.approx(850.7, rel=0.012)


@pytest.mark.parametrize("low, high", [(15.0, 25.0), (25.0, 15.0)])
def test_supply_picks_the_taller_of_two_peaks(tmp_path, low, high):
    frequency = sweep()
    impedance = np.maximum(parallel_rlc(frequency, low, 1e-9, 1 / ((2 * np.pi * 300e6) ** 2 * 1e-9)),
                           parallel_rlc(frequency, high, 1e-9, 1 / ((2 * np.pi * 1200e6) ** 2 * 1e-9)))
    figures = measure.measure_supply(write_supply(tmp_path, frequency, impedance))
    assert figures["vdrain_zpeak_ohm"] == pytest.approx(max(low, high), rel=0.02)
    assert figures["vdrain_zpeak_mhz"] == pytest.approx(300 if low > high else 1200, rel=0.012)


def test_supply_rising_to_f0_peaks_at_the_last_point_below(tmp_path):
    frequency = sweep(stop=3e9)
    figures = measure.measure_supply(write_supply(tmp_path, frequency, frequency / 1e9))
    below = frequency[frequency < F0]
    assert figures["vdrain_zpeak_mhz"] == pytest.approx(below[-1] / 1e6, rel=1e-9)
    assert figures["vdrain_zpeak_ohm"] == pytest.approx(below[-1] / 1e9, rel=1e-9)


def test_supply_sweep_above_f0_only_fails(tmp_path):
    frequency = sweep(start=2e9, stop=4e9)
    with pytest.raises(measure.MeasureError, match="below"):
        measure.measure_supply(write_supply(tmp_path, frequency, np.ones_like(frequency)))


def test_supply_record_of_time_fails(tmp_path):
    time = axis(2e-9)
    write(tmp_path / "supply.dat", time, zvdrain=np.ones_like(time))
    with pytest.raises(measure.MeasureError, match="frequency"):
        measure.measure_supply(tmp_path)


def test_supply_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="supply.dat"):
        measure.measure_supply(tmp_path)


def test_supply_garbled_line_fails(tmp_path):
    frequency = sweep()
    write_supply(tmp_path, frequency, parallel_rlc(frequency, 20, 1e-9, 35e-12))
    lines = (tmp_path / "supply.dat").read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    (tmp_path / "supply.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="line 301"):
        measure.measure_supply(tmp_path)


def test_supply_negative_magnitude_fails(tmp_path):
    frequency = sweep()
    impedance = parallel_rlc(frequency, 20, 1e-9, 35e-12)
    impedance[100] = -impedance[100]
    with pytest.raises(measure.MeasureError, match="negative"):
        measure.measure_supply(write_supply(tmp_path, frequency, impedance))


def test_supply_command_line(tmp_path):
    frequency = sweep()
    write_supply(tmp_path, frequency, parallel_rlc(frequency, 20, 1e-9, 35e-12))
    lines = run_main(["supply", "--dir", str(tmp_path)])
    assert list(lines) == ["vdrain_zpeak_ohm", "vdrain_zpeak_mhz"]
    assert lines["vdrain_zpeak_mhz"] == pytest.approx(850.7, rel=0.012)


# idle

def idle_run(settled_ma, peak_ma, vds_peak):
    """300 ns of idle current: a start-up pulse, a louder early level, then the settled level."""
    time = axis(300e-9, step=50e-12)
    idrain = np.where(time < 150e-9, 5e-3, -settled_ma * 1e-3)
    idrain[np.argmin(np.abs(time - 50e-9))] = -peak_ma * 1e-3
    vds = np.where(np.abs(time - 80e-9) < 1e-9, vds_peak, 1.35)
    return time, idrain, vds


@pytest.mark.parametrize("swap", [False, True])
def test_idle_worst_over_files(tmp_path, swap):
    runs = {"vdd_first": (2.0, 8.0, 1.6), "vdrain_first": (1.0, 12.0, 2.1)}
    if swap:
        runs = dict(zip(runs, reversed(list(runs.values()))))
    for order, values in runs.items():
        time, idrain, vds = idle_run(*values)
        write(tmp_path / f"idle_{order}.dat", time, idrain=idrain, vds=vds)

    figures = measure.measure_idle(tmp_path)
    for order, (settled_ma, _, _) in runs.items():
        assert figures[f"idle_current_{order}_ma"] == pytest.approx(settled_ma, abs=1e-6)
    assert figures["idle_current_ma"] == pytest.approx(2.0, abs=1e-6)
    assert figures["idle_current_peak_ma"] == pytest.approx(12.0, abs=1e-6)
    assert figures["idle_vds_peak_v"] == pytest.approx(2.1, abs=1e-6)


def test_idle_current_is_mean_of_magnitude(tmp_path):
    time = axis(300e-9, step=50e-12)
    idrain = 2e-3 * np.sin(2 * np.pi * time / 10e-9)
    write(tmp_path / "idle_ramp.dat", time, idrain=idrain, vds=np.full_like(time, 1.35))
    figures = measure.measure_idle(tmp_path)
    assert figures["idle_current_ramp_ma"] == pytest.approx(4 / math.pi, abs=1e-3)


def test_idle_without_files_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="idle_"):
        measure.measure_idle(tmp_path)


def test_idle_run_shorter_than_100_ns_fails(tmp_path):
    time = axis(80e-9, step=50e-12)
    write(tmp_path / "idle_short.dat", time, idrain=np.zeros_like(time), vds=np.zeros_like(time))
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.measure_idle(tmp_path)


# supply currents at rest

REST_CURRENTS_MA = {order: (1e-6, 0.025, 1.0) for order in measure.SUPPLY_ORDERS}
REST_CURRENTS_MA["drv_dda_drain"] = (4e-6, 0.020, 1.1)
REST_CURRENTS_MA["dda_drain_drv"] = (2e-6, 0.031, 0.9)


def rest_run(idrain_ma, idrv_ma, idda_ma):
    """300 ns ending in 100 ns at rest, with ten cycles of ripple on each current there."""
    time = axis(300e-9, step=50e-12)
    rest = time >= 200e-9
    ripple = 1 + 0.5 * np.sin(2 * np.pi * time / 10e-9)
    columns = {}
    for name, level, early in (("idrain", idrain_ma, 8.0), ("idrv", idrv_ma, 30.0), ("idda", idda_ma, 5.0)):
        columns[name] = 1e-3 * np.where(rest, level * ripple, early)
    return time, columns


def write_rest_runs(folder, currents=REST_CURRENTS_MA):
    for order, levels in currents.items():
        time, columns = rest_run(*levels)
        write(folder / f"idle_{order}.dat", time, vds=np.full_like(time, 1.35), **columns)
    return folder


def test_rest_currents_are_the_worst_order_of_each_rail(tmp_path):
    figures = measure.measure_idle_supplies(write_rest_runs(tmp_path))
    assert figures["idle_idrain_ma"] == pytest.approx(4e-6, rel=1e-3)
    assert figures["idle_idrv_ma"] == pytest.approx(0.031, rel=1e-3)
    assert figures["idle_idda_ma"] == pytest.approx(1.1, rel=1e-3)


@pytest.mark.parametrize("first, second", [((0.02, 0.6), (0.05, 0.3)), ((0.05, 0.3), (0.02, 0.6))])
def test_rest_currents_in_either_order(tmp_path, first, second):
    currents = {order: (1e-6, 0.01, 0.1) for order in measure.SUPPLY_ORDERS}
    currents["drain_drv_dda"] = (1e-6, *first)
    currents["dda_drv_drain"] = (1e-6, *second)
    figures = measure.measure_idle_supplies(write_rest_runs(tmp_path, currents))
    assert figures["idle_idrv_ma"] == pytest.approx(0.05, rel=1e-3)
    assert figures["idle_idda_ma"] == pytest.approx(0.6, rel=1e-3)


def test_rest_currents_skip_the_power_down_runs(tmp_path):
    write_rest_runs(tmp_path)
    time, columns = rest_run(5.0, 5.0, 5.0)
    write(tmp_path / "idle_off_drain_drv_dda.dat", time, vds=np.zeros_like(time), **columns)
    figures = measure.measure_idle_supplies(tmp_path)
    assert figures["idle_idda_ma"] == pytest.approx(1.1, rel=1e-3)


def test_rest_run_missing_fails(tmp_path):
    write_rest_runs(tmp_path)
    (tmp_path / "idle_drv_drain_dda.dat").unlink()
    with pytest.raises(measure.MeasureError, match="idle_drv_drain_dda.dat: file not found"):
        measure.measure_idle_supplies(tmp_path)


def test_rest_run_without_a_rail_fails(tmp_path):
    write_rest_runs(tmp_path)
    time, columns = rest_run(1e-6, 0.02, 1.0)
    del columns["idrv"]
    write(tmp_path / "idle_dda_drv_drain.dat", time, vds=np.zeros_like(time), **columns)
    with pytest.raises(measure.MeasureError, match="missing column.*idrv"):
        measure.measure_idle_supplies(tmp_path)


def test_rest_run_garbled_line_fails(tmp_path):
    write_rest_runs(tmp_path)
    path = tmp_path / "idle_drain_dda_drv.dat"
    lines = path.read_text().splitlines()
    lines[4500] = lines[4500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="idle_drain_dda_drv.dat: line 4501"):
        measure.measure_idle_supplies(tmp_path)


# fast VDDA fall

def vdda_fall_run(start=50e-9, fall=5e-9, stop=250e-9, top=1.8, bumps=((120e-9, 2.3),),
                  pulses=((60e-9, -3e-3),)):
    """VDDA falling linearly from top to 0 V, with drain bumps and VDRAIN current pulses."""
    time = axis(stop, step=50e-12)
    vdda = np.interp(time, [0, start, start + fall, stop], [top, top, 0, 0])
    vds = np.full_like(time, 1.35)
    for when, level in bumps:
        vds[np.abs(time - when) < 1e-9] = level
    idrain = np.full_like(time, 1e-8)
    for when, level in pulses:
        idrain[np.abs(time - when) < 1e-9] = level
    return time, idrain, vds, vdda


def write_vdda_fall(folder, **changes):
    time, idrain, vds, vdda = vdda_fall_run(**changes)
    return write(folder / "vdda_fall.dat", time, idrain=idrain, vds=vds, vdda=vdda)


def test_vdda_fall_of_a_known_record(tmp_path):
    write_vdda_fall(tmp_path)
    figures = measure.measure_vdda_fall(tmp_path)
    assert figures["vdda_fall_ns"] == pytest.approx(4.0, abs=0.01)
    assert figures["vdda_fall_vds_peak_v"] == pytest.approx(2.3, abs=1e-6)
    assert figures["vdda_fall_current_peak_ma"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(2.1, 2.4), (2.4, 2.1)])
def test_vdda_fall_drain_peak_is_the_highest(tmp_path, first, second):
    write_vdda_fall(tmp_path, bumps=((70e-9, first), (200e-9, second)))
    assert measure.measure_vdda_fall(tmp_path)["vdda_fall_vds_peak_v"] == pytest.approx(2.4, abs=1e-6)


@pytest.mark.parametrize("first, second", [(-4e-3, 2e-3), (2e-3, -4e-3), (4e-3, -2e-3)])
def test_vdda_fall_current_peak_is_the_largest_magnitude(tmp_path, first, second):
    write_vdda_fall(tmp_path, pulses=((52e-9, first), (150e-9, second)))
    figures = measure.measure_vdda_fall(tmp_path)
    assert figures["vdda_fall_current_peak_ma"] == pytest.approx(4.0, abs=1e-6)


def test_vdda_fall_without_its_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="vdda_fall.dat.*not found"):
        measure.measure_vdda_fall(tmp_path)


def test_vdda_fall_without_vdda_fails(tmp_path):
    time, idrain, vds, _ = vdda_fall_run()
    write(tmp_path / "vdda_fall.dat", time, idrain=idrain, vds=vds)
    with pytest.raises(measure.MeasureError, match="missing column.*vdda"):
        measure.measure_vdda_fall(tmp_path)


def test_vdda_fall_opening_with_vdda_down_fails(tmp_path):
    time, idrain, vds, vdda = vdda_fall_run()
    vdda[time < 20e-9] = 0.0
    write(tmp_path / "vdda_fall.dat", time, idrain=idrain, vds=vds, vdda=vdda)
    with pytest.raises(measure.MeasureError, match="opens with VDDA"):
        measure.measure_vdda_fall(tmp_path)


def test_vdda_fall_that_never_ends_fails(tmp_path):
    write_vdda_fall(tmp_path, start=200e-9, fall=100e-9)
    with pytest.raises(measure.MeasureError, match="still at"):
        measure.measure_vdda_fall(tmp_path)


def test_vdda_fall_too_close_to_the_end_fails(tmp_path):
    write_vdda_fall(tmp_path, start=180e-9)
    with pytest.raises(measure.MeasureError, match="after the fall"):
        measure.measure_vdda_fall(tmp_path)


def test_idle_command_line_prints_the_vdda_fall(tmp_path):
    write_rest_runs(tmp_path)
    time, idrain, vds = idle_run(2.0, 8.0, 1.6)
    write(tmp_path / "idle_vdd_first.dat", time, idrain=idrain, vds=vds)
    write_vdda_fall(tmp_path)
    lines = run_main(["idle", "--dir", str(tmp_path)])
    assert lines["idle_current_ma"] == pytest.approx(2.0, abs=1e-6)
    assert lines["idle_idda_ma"] == pytest.approx(1.1, abs=1e-6)
    assert lines["vdda_fall_vds_peak_v"] == pytest.approx(2.3, abs=1e-6)
    assert lines["vdda_fall_current_peak_ma"] == pytest.approx(3.0, abs=1e-6)


def test_idle_command_line_without_the_vdda_fall_fails(tmp_path):
    write_rest_runs(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "idle",
                             "--dir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "vdda_fall.dat" in result.stderr
    assert result.stdout == ""


# VDDA fall with the carrier on

def carrier_fall_run(stop=250e-9, top=1.8, start=50e-9, fall=10e-9, ripple_ma=0.08, blocks=(), **events):
    """VDDA falling from top to 0 V, then a steady f0 current of ripple_ma peak on VDRAIN.

    blocks lists (start, stop, mA) steps added to the VDRAIN current, and events
    lists (when, level) pulses on idrain, vds, vgate and vdrv.
    """
    time = axis(stop, step=5e-12)
    vdda = np.interp(time, [0, start, start + fall], [top, top, 0])
    after = time > start + fall
    idrain = np.where(after, 1e-3 * ripple_ma * np.sin(OMEGA * time), 15e-3)
    for begin, end, level in blocks:
        idrain[(time >= begin) & (time < end)] += 1e-3 * level
    columns = {
        "idrain": idrain,
        "vds": np.where(after, 1.35, 1.5 + 1.5 * np.sin(OMEGA * time)),
        "vgate": np.where(after, 0.0, gate(time, high=1.75)),
        "vdrv": np.full_like(time, 1.8),
        "vdda": vdda,
    }
    for name, pulses_of in events.items():
        columns[name] = pulses(time, columns[name], *pulses_of)
    return time, columns


def write_carrier_fall(folder, **changes):
    time, columns = carrier_fall_run(**changes)
    return write(folder / "vdda_fall_carrier.dat", time, **columns)


def test_carrier_fall_of_a_known_record(tmp_path):
    # VDRV sags to 1.66 V under the 1.75 V gate of a later cycle than the gate's own peak
    write_carrier_fall(tmp_path, vds=[(20e-9, 5.2)], vgate=[(high_plateau(10), 1.87)],
                       vdrv=[(high_plateau(30), 1.66)])
    figures = measure.measure_vdda_fall_carrier(tmp_path)
    assert figures["vdda_fall_ns"] == pytest.approx(8.0, abs=0.01)
    assert figures["vds_peak_v"] == pytest.approx(5.2, abs=1e-6)
    assert figures["gate_peak_v"] == pytest.approx(1.87, abs=1e-6)
    assert figures["gate_over_vdrv_v"] == pytest.approx(0.09, abs=1e-6)
    assert figures["gate_under_pgnd_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gate_excursion_v"] == pytest.approx(0.09, abs=1e-6)
    # 50 ns hold 97.5 cycles, so the mean of a sine's magnitude is 2/pi of its peak within 0.1%
    assert figures["vdrain_current_after_ma"] == pytest.approx(0.08 * 2 / math.pi, rel=2e-3)


def test_carrier_fall_current_is_the_mean_magnitude_of_the_last_50_ns(tmp_path):
    # 1 mA for 10 ns inside the last 50 ns adds 0.2 mA; 3 mA for 10 ns just before adds nothing
    write_carrier_fall(tmp_path, ripple_ma=0.0, blocks=[(205e-9, 215e-9, -1.0), (185e-9, 195e-9, 3.0)])
    figures = measure.measure_vdda_fall_carrier(tmp_path)
    assert figures["vdrain_current_after_ma"] == pytest.approx(0.2, rel=2e-3)


@pytest.mark.parametrize("first, second", [(5.3, 4.9), (4.9, 5.3)])
def test_carrier_fall_drain_peak_is_the_highest(tmp_path, first, second):
    write_carrier_fall(tmp_path, vds=[(20e-9, first), (150e-9, second)])
    assert measure.measure_vdda_fall_carrier(tmp_path)["vds_peak_v"] == pytest.approx(5.3, abs=1e-6)


@pytest.mark.parametrize("over, under", [(0.05, 0.09), (0.09, 0.05)])
def test_carrier_fall_gate_excursion_is_the_larger(tmp_path, over, under):
    write_carrier_fall(tmp_path, vgate=[(high_plateau(12), 1.8 + over), (low_plateau(40), -under)])
    figures = measure.measure_vdda_fall_carrier(tmp_path)
    assert figures["gate_over_vdrv_v"] == pytest.approx(over, abs=1e-6)
    assert figures["gate_under_pgnd_v"] == pytest.approx(under, abs=1e-6)
    assert figures["gate_excursion_v"] == pytest.approx(0.09, abs=1e-6)


def test_carrier_fall_opening_with_vdda_down_fails(tmp_path):
    time, columns = carrier_fall_run()
    columns["vdda"][time < 20e-9] = 0.0
    write(tmp_path / "vdda_fall_carrier.dat", time, **columns)
    with pytest.raises(measure.MeasureError, match="opens with VDDA"):
        measure.measure_vdda_fall_carrier(tmp_path)


def test_carrier_fall_ending_with_vdda_up_fails(tmp_path):
    write_carrier_fall(tmp_path, start=230e-9, fall=40e-9)
    with pytest.raises(measure.MeasureError, match="still at"):
        measure.measure_vdda_fall_carrier(tmp_path)


def test_carrier_fall_too_close_to_the_end_fails(tmp_path):
    write_carrier_fall(tmp_path, start=150e-9)
    with pytest.raises(measure.MeasureError, match="after the fall"):
        measure.measure_vdda_fall_carrier(tmp_path)


def test_carrier_fall_without_its_file_fails(tmp_path):
    write_vdda_fall(tmp_path)
    with pytest.raises(measure.MeasureError, match="vdda_fall_carrier.dat.*not found"):
        measure.measure_vdda_fall_carrier(tmp_path)


@pytest.mark.parametrize("column", ["vgate", "vdrv", "vdda", "idrain"])
def test_carrier_fall_without_a_column_fails(tmp_path, column):
    time, columns = carrier_fall_run()
    del columns[column]
    write(tmp_path / "vdda_fall_carrier.dat", time, **columns)
    with pytest.raises(measure.MeasureError, match=f"missing column.*{column}"):
        measure.measure_vdda_fall_carrier(tmp_path)


def test_carrier_fall_garbled_line_fails(tmp_path):
    path = write_carrier_fall(tmp_path)
    lines = path.read_text().splitlines()
    lines[30000] = lines[30000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="line 30001"):
        measure.measure_vdda_fall_carrier(tmp_path)


def test_carrier_fall_command_line(tmp_path):
    write_carrier_fall(tmp_path, vds=[(20e-9, 5.2)])
    lines = run_main(["vdda_fall", "--dir", str(tmp_path)])
    assert list(lines) == ["vdda_fall_ns", "vds_peak_v", "gate_peak_v", "gate_over_vdrv_v",
                           "gate_under_pgnd_v", "gate_excursion_v", "vdrain_current_after_ma"]
    assert lines["vds_peak_v"] == pytest.approx(5.2, abs=1e-6)


# broken files

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not found"):
        measure.measure_top(tmp_path)


def test_empty_file_fails(tmp_path):
    (tmp_path / "top.dat").write_text("")
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.measure_top(tmp_path)


def test_header_without_rows_fails(tmp_path):
    (tmp_path / "driver.dat").write_text(" time vgate\n")
    with pytest.raises(measure.MeasureError, match="no data"):
        measure.measure_driver(tmp_path)


def test_missing_header_fails(tmp_path):
    time = axis(8e-9)
    np.savetxt(tmp_path / "driver.dat", np.column_stack([time, gate(time)]))
    with pytest.raises(measure.MeasureError, match="header"):
        measure.measure_driver(tmp_path)


@pytest.mark.parametrize("damage", [
    lambda line: line.replace("e", "x", 1),
    lambda line: line.rsplit(" ", 3)[0],
    lambda line: line + " 1.0",
    lambda line: line.replace(line.split()[2], "nan"),
])
def test_garbled_line_fails(tmp_path, damage):
    path = write_top(tmp_path)
    lines = (path / "top.dat").read_text().splitlines()
    lines[5000] = damage(lines[5000].rstrip())
    (path / "top.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="line 5001|row 5000"):
        measure.measure_top(path)


@pytest.mark.parametrize("column", ["pdda", "vdrv", "drv", "pin_avail", "idrain", "idda"])
def test_missing_column_fails(tmp_path, column):
    time = axis(12e-9)
    columns = top_columns(time)
    del columns[column]
    write(tmp_path / "top.dat", time, **columns)
    with pytest.raises(measure.MeasureError, match=column):
        measure.measure_top(tmp_path)


@pytest.mark.parametrize("stop", [3e-9, 8e-9])
def test_record_shorter_than_the_windows_fails(tmp_path, stop):
    # 8 ns holds the last 10 cycles but not the 10 before them
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.measure_top(write_top(tmp_path, stop=stop))


def test_time_going_backwards_fails(tmp_path):
    time = axis(8e-9)
    time[100] = time[98]
    write(tmp_path / "driver.dat", time, vgate=gate(axis(8e-9)))
    with pytest.raises(measure.MeasureError, match="time"):
        measure.measure_driver(tmp_path)


# command line

FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


def run_main(argv, env=None):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), *argv],
                            capture_output=True, text=True, cwd=ROOT,
                            env={**os.environ, **(env or {})})
    assert result.returncode == 0, result.stderr
    lines = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, line
        lines[match[1]] = float(match[2])
    return lines


def test_command_line_prints_every_top_figure(tmp_path):
    write_top(tmp_path)
    lines = run_main(["top"], env={"SIGNOFF_DIR": str(tmp_path)})
    assert list(lines) == [
        "pout_dbm", "pdrain_mw", "pdrv_mw", "pdda_mw", "pdc_mw", "drain_eff_pct", "pae_pct",
        "vds_peak_v", "vds_peak_settled_v", "gate_fall_ps", "gate_rise_ps", "duty_pct",
        "vds_turn_on_v",
        "pgnd_f0_v", "pgnd_2f0_v", "vdda_ripple_v", "vdrv_min_v", "settle_db",
        "pin_avail_mw", "gate_peak_v", "gate_over_vdrv_v", "gate_under_pgnd_v", "gate_excursion_v",
        "final_vds_peak_v", "final_vgs_peak_v", "h2_dbc", "h3_dbc", "idrain_ma", "idrv_ma", "idda_ma"]
    assert lines["pout_dbm"] == pytest.approx(10.0, abs=0.01)


def test_command_line_failure_prints_no_figures(tmp_path):
    write_band(tmp_path, (10.0, 10.0, 10.0))
    (tmp_path / "band_1950.dat").write_text("")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "band",
                             "--dir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "band_1950.dat" in result.stderr and "empty" in result.stderr
    assert result.stdout == ""


def test_command_line_needs_a_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "idle"],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_figure_format_is_plain():
    assert measure.format_figure("pgnd_2f0_v", 1.234567e-5) == "pgnd_2f0_v = 0.0000123457"
    with pytest.raises(measure.MeasureError):
        measure.format_figure("pout_dbm", float("nan"))


# drain below the substrate

DIODE_SIEMENS = 0.01
CARRIER_START = 1e-9


def write_diode(folder, low=-0.9, step=0.005, siemens=DIODE_SIEMENS, rest=0.0):
    """A diode sweep whose forward current rises linearly below 0 V."""
    volts = np.linspace(low, 0.0, round(-low / step) + 1)
    names = ["v-sweep", "idiode"]
    header = "".join(f" {name:<17}" for name in names)
    np.savetxt(folder / "substrate_diode.dat", np.column_stack([volts, siemens * -volts + rest]),
               fmt="% .10e", header=header, comments="")
    return folder


def substrate_drain(time, swing=0.6):
    return swing * np.sin(OMEGA * time)


def write_substrate(folder, stop=12e-9, vds=substrate_drain, start=CARRIER_START):
    time = axis(stop)
    carrier = np.where(time >= start, 0.63 * np.sin(OMEGA * (time - start)), 0.0)
    write(folder / "substrate.dat", time, vds=vds(time), carrier=carrier)
    return write_diode(folder)


def test_substrate_of_a_known_drain(tmp_path):
    # 10 mS below 0 V on a 0.6 V sine passes 6 mA / pi over each period
    figures = measure.measure_substrate(write_substrate(tmp_path))
    assert figures["vds_min_v"] == pytest.approx(-0.6, abs=1e-5)
    assert figures["vds_min_run_v"] == pytest.approx(-0.6, abs=1e-5)
    assert figures["vds_min_settle_v"] == pytest.approx(0.0, abs=1e-5)
    assert figures["forward_charge_pc"] == pytest.approx(1e12 * DIODE_SIEMENS * 0.6 / math.pi / F0, rel=2e-3)


def test_substrate_charge_is_the_forward_half_only(tmp_path):
    # the same sine lifted by 0.3 V spends less of each cycle below 0 V
    def vds(time):
        return 0.3 + 0.6 * np.sin(OMEGA * time)

    figures = measure.measure_substrate(write_substrate(tmp_path, vds=vds))
    angle = math.asin(0.5)
    cycle_integral = 0.6 * 2 * math.cos(angle) - 0.3 * (math.pi - 2 * angle)
    expected = 1e12 * DIODE_SIEMENS * cycle_integral / OMEGA
    assert figures["vds_min_v"] == pytest.approx(-0.3, abs=1e-5)
    assert figures["forward_charge_pc"] == pytest.approx(expected, rel=5e-3)


def test_substrate_charge_subtracts_the_rest_current(tmp_path):
    write_substrate(tmp_path)
    write_diode(tmp_path, rest=5e-7)
    figures = measure.measure_substrate(tmp_path)
    assert figures["forward_charge_pc"] == pytest.approx(1e12 * DIODE_SIEMENS * 0.6 / math.pi / F0, rel=2e-3)


@pytest.mark.parametrize("first, second", [(-0.7, -0.8), (-0.8, -0.7)])
def test_substrate_least_drain_in_the_window(tmp_path, first, second):
    time = axis(12e-9)
    cycles = window_cycles(time)
    dips = [(cycles[1] + 0.75) * PERIOD, (cycles[-2] + 0.75) * PERIOD]

    def vds(time):
        level = substrate_drain(time)
        for when, depth in zip(dips, (first, second)):
            level[np.abs(time - when) < 5e-12] = depth
        return level

    figures = measure.measure_substrate(write_substrate(tmp_path, vds=vds))
    assert figures["vds_min_v"] == pytest.approx(-0.8, abs=1e-6)
    assert figures["vds_min_run_v"] == pytest.approx(-0.8, abs=1e-6)
    assert figures["vds_min_settle_v"] == pytest.approx(0.2, abs=1e-5)


@pytest.mark.parametrize("first, second", [(-0.7, -0.8), (-0.8, -0.7)])
def test_substrate_least_drain_of_the_run(tmp_path, first, second):
    # one dip before the carrier starts, which does not count, and two after it
    def vds(time):
        level = substrate_drain(time)
        level[np.abs(time - 0.5e-9) < 5e-12] = -0.85
        level[np.abs(time - 2.0e-9) < 5e-12] = first
        level[np.abs(time - 3.0e-9) < 5e-12] = second
        return level

    figures = measure.measure_substrate(write_substrate(tmp_path, vds=vds))
    assert figures["vds_min_run_v"] == pytest.approx(-0.8, abs=1e-6)
    assert figures["vds_min_v"] == pytest.approx(-0.6, abs=1e-5)


def test_substrate_drain_below_the_diode_sweep_fails(tmp_path):
    write_substrate(tmp_path, vds=lambda time: substrate_drain(time, swing=0.95))
    with pytest.raises(measure.MeasureError, match="below the diode sweep"):
        measure.measure_substrate(tmp_path)


def test_substrate_reverse_diode_sweep_fails(tmp_path):
    write_substrate(tmp_path)
    write_diode(tmp_path, siemens=-DIODE_SIEMENS)
    with pytest.raises(measure.MeasureError, match="no forward current"):
        measure.measure_substrate(tmp_path)


def test_substrate_diode_sweep_short_of_0_v_fails(tmp_path):
    write_substrate(tmp_path)
    volts = np.linspace(-0.9, -0.1, 161)
    names = ["v-sweep", "idiode"]
    header = "".join(f" {name:<17}" for name in names)
    np.savetxt(tmp_path / "substrate_diode.dat", np.column_stack([volts, -DIODE_SIEMENS * volts]),
               fmt="% .10e", header=header, comments="")
    with pytest.raises(measure.MeasureError, match="not at 0 V"):
        measure.measure_substrate(tmp_path)


def test_substrate_switch_on_in_the_diode_sweep_fails(tmp_path):
    write_substrate(tmp_path)
    write_diode(tmp_path, rest=1e-3)
    with pytest.raises(measure.MeasureError, match="not off"):
        measure.measure_substrate(tmp_path)


def test_substrate_without_a_carrier_fails(tmp_path):
    write_substrate(tmp_path, start=20e-9)
    with pytest.raises(measure.MeasureError, match="carrier is flat"):
        measure.measure_substrate(tmp_path)


def test_substrate_carrier_late_in_the_record_fails(tmp_path):
    write_substrate(tmp_path, start=5e-9)
    with pytest.raises(measure.MeasureError, match="carrier starts"):
        measure.measure_substrate(tmp_path)


def test_substrate_record_shorter_than_the_windows_fails(tmp_path):
    write_substrate(tmp_path, stop=8e-9, start=0.5e-9)
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.measure_substrate(tmp_path)


@pytest.mark.parametrize("name", ["substrate.dat", "substrate_diode.dat"])
def test_substrate_missing_file_fails(tmp_path, name):
    write_substrate(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError, match=f"{name}: file not found"):
        measure.measure_substrate(tmp_path)


@pytest.mark.parametrize("name, row", [("substrate.dat", 5000), ("substrate_diode.dat", 40)])
def test_substrate_garbled_line_fails(tmp_path, name, row):
    write_substrate(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    lines[row] = lines[row].replace("e", "x", 1)
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match=f"{name}: line {row + 1}"):
        measure.measure_substrate(tmp_path)


def test_substrate_diode_sweep_of_time_fails(tmp_path):
    write_substrate(tmp_path)
    time = axis(1e-9)
    write(tmp_path / "substrate_diode.dat", time, idiode=np.ones_like(time))
    with pytest.raises(measure.MeasureError, match="v-sweep"):
        measure.measure_substrate(tmp_path)


def test_substrate_command_line(tmp_path):
    write_substrate(tmp_path)
    lines = run_main(["substrate", "--dir", str(tmp_path)])
    assert list(lines) == ["vds_min_v", "vds_min_run_v", "vds_min_settle_v", "forward_charge_pc"]
    assert lines["vds_min_v"] == pytest.approx(-0.6, abs=1e-5)
    assert lines["forward_charge_pc"] == pytest.approx(1e12 * DIODE_SIEMENS * 0.6 / math.pi / F0, rel=2e-3)


# power into a port

@pytest.mark.parametrize("lag_deg, watts", [(0, 0.03), (60, 0.015), (-60, 0.015), (120, -0.015), (180, -0.03)])
def test_delivered_power_of_a_known_voltage_and_current(lag_deg, watts):
    # 2 V and 30 mA peak: 0.5 Re(V I*) is 30 mW times the cosine between them
    time = axis(10 * PERIOD, step=PERIOD / 2000)
    volts = 2.0 * np.cos(OMEGA * time + 0.4)
    amps = 0.03 * np.cos(OMEGA * time + 0.4 - math.radians(lag_deg))
    assert measure.delivered_power_w(time, volts, amps, F0) == pytest.approx(watts, abs=1e-6)


def test_delivered_power_ignores_the_harmonics():
    time = axis(10 * PERIOD, step=PERIOD / 2000)
    volts = 2.0 * np.sin(OMEGA * time) + 0.5 * np.sin(2 * OMEGA * time)
    amps = 0.01 * np.sin(OMEGA * time) + 0.02 * np.sin(2 * OMEGA * time)
    assert measure.delivered_power_w(time, volts, amps, F0) == pytest.approx(0.01, abs=1e-6)


# load pull

def gamma_sweep(folder, gamma, source=2.0, frequencies=(1.94e9, 1.95e9, 1.96e9), name="loadpull_gamma.dat"):
    """An AC record of a load of reflection gamma behind the reference resistance, fed from source volts."""
    port = np.full(len(frequencies), source * (1 + gamma) / 2)
    names = ["frequency", "vin_re", "vin_im", "vsrc_re", "vsrc_im"]
    header = "".join(f" {column:<17}" for column in names)
    data = np.column_stack([frequencies, port.real, port.imag,
                            np.full(len(frequencies), source), np.zeros(len(frequencies))])
    np.savetxt(folder / name, data, fmt="% .10e", header=header, comments="")
    return folder


def loadpull_columns(time, load_phase=180.0, watts=0.02, lag_deg=40.0):
    """Port voltage of 1.5 V peak and the current that delivers watts at lag_deg behind it."""
    amps = 2 * watts / (1.5 * math.cos(math.radians(lag_deg)))
    return {
        "vport": 1.5 * np.sin(OMEGA * time + 0.2) + 0.3 * np.sin(2 * OMEGA * time),
        "iport": amps * np.sin(OMEGA * time + 0.2 - math.radians(lag_deg)),
        "vds": 2.0 + 3.0 * np.sin(OMEGA * time),
        "load_phase": np.full_like(time, load_phase),
    }


def write_loadpull(folder, load_phase=180.0, gamma=None, stop=12e-9, **changes):
    time = axis(stop)
    columns = loadpull_columns(time, load_phase)
    for name, make in changes.items():
        columns[name] = make(time)
    write(folder / "loadpull.dat", time, **columns)
    if gamma is None:
        gamma = cmath.rect(1 / 3, math.radians(load_phase))
    return gamma_sweep(folder, gamma)


def test_loadpull_of_a_known_port(tmp_path):
    figures = measure.measure_loadpull(write_loadpull(tmp_path))
    assert figures["pload_dbm"] == pytest.approx(10 * math.log10(20.0), abs=0.01)
    assert figures["pload_settle_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["vds_peak_v"] == pytest.approx(5.0, abs=1e-4)
    assert figures["vds_min_v"] == pytest.approx(-1.0, abs=1e-4)
    assert figures["gamma_mag"] == pytest.approx(1 / 3, abs=1e-6)
    assert figures["gamma_deg"] == pytest.approx(180.0, abs=1e-6)


def test_loadpull_power_comes_from_the_current(tmp_path):
    # 1.5 V across 25 ohm delivers 45 mW, where V^2/50 would read 22.5 mW
    def iport(time):
        return 0.06 * np.sin(OMEGA * time + 0.2)

    figures = measure.measure_loadpull(write_loadpull(tmp_path, iport=iport))
    assert figures["pload_dbm"] == pytest.approx(10 * math.log10(45.0), abs=0.01)


@pytest.mark.parametrize("first, second", [(6.2, 5.7), (5.7, 6.2)])
def test_loadpull_drain_peak_of_the_whole_run(tmp_path, first, second):
    def vds(time):
        return pulses(time, 2.0 + 3.0 * np.sin(OMEGA * time), (2e-9, first), (11.5e-9, second))

    assert measure.measure_loadpull(write_loadpull(tmp_path, vds=vds))["vds_peak_v"] == pytest.approx(6.2, abs=1e-6)


@pytest.mark.parametrize("first, second", [(-0.8, -1.3), (-1.3, -0.8)])
def test_loadpull_least_drain_in_the_window(tmp_path, first, second):
    # a deeper dip before the window does not count
    def vds(time):
        cycles = window_cycles(time)
        return pulses(time, 2.0 + 0.5 * np.sin(OMEGA * time), (1e-9, -2.0),
                      (cycles[1] * PERIOD, first), (cycles[-2] * PERIOD, second))

    assert measure.measure_loadpull(write_loadpull(tmp_path, vds=vds))["vds_min_v"] == pytest.approx(-1.3, abs=1e-6)


def test_loadpull_reflection_uses_the_source_voltage(tmp_path):
    write_loadpull(tmp_path, load_phase=90.0)
    gamma_sweep(tmp_path, 1j / 3, source=0.5)
    figures = measure.measure_loadpull(tmp_path)
    assert figures["gamma_mag"] == pytest.approx(1 / 3, abs=1e-6)
    assert figures["gamma_deg"] == pytest.approx(90.0, abs=1e-6)


@pytest.mark.parametrize("asked, angle", [(0.0, -0.3), (0.0, 0.3), (315.0, -45.2)])
def test_loadpull_phase_check_wraps_around(tmp_path, asked, angle):
    write_loadpull(tmp_path, load_phase=asked, gamma=cmath.rect(1 / 3, math.radians(angle)))
    figures = measure.measure_loadpull(tmp_path)
    assert figures["gamma_deg"] == pytest.approx(angle % 360, abs=1e-6)


@pytest.mark.parametrize("magnitude, angle", [(1 / 3, 135), (1 / 3, 270), (1 / 3, 181), (0.3, 180), (0.5, 180)])
def test_loadpull_with_the_wrong_load_fails(tmp_path, magnitude, angle):
    write_loadpull(tmp_path, load_phase=180.0, gamma=cmath.rect(magnitude, math.radians(angle)))
    with pytest.raises(measure.MeasureError, match="load reflects"):
        measure.measure_loadpull(tmp_path)


def test_loadpull_gamma_without_a_point_at_f0_fails(tmp_path):
    write_loadpull(tmp_path)
    gamma_sweep(tmp_path, -1 / 3, frequencies=(1.90e9, 1.94e9, 1.98e9))
    with pytest.raises(measure.MeasureError, match="no point at 1950 MHz"):
        measure.measure_loadpull(tmp_path)


def test_loadpull_gamma_with_no_source_fails(tmp_path):
    write_loadpull(tmp_path)
    gamma_sweep(tmp_path, -1 / 3, source=0.0)
    with pytest.raises(measure.MeasureError, match="source voltage is zero"):
        measure.measure_loadpull(tmp_path)


def test_loadpull_phase_that_changes_fails(tmp_path):
    time = axis(12e-9)
    columns = loadpull_columns(time)
    columns["load_phase"] = np.where(time < 6e-9, 135.0, 180.0)
    write(tmp_path / "loadpull.dat", time, **columns)
    gamma_sweep(tmp_path, -1 / 3)
    with pytest.raises(measure.MeasureError, match="load_phase is not constant"):
        measure.measure_loadpull(tmp_path)


def test_loadpull_no_power_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no power"):
        measure.measure_loadpull(write_loadpull(tmp_path, iport=np.zeros_like))


@pytest.mark.parametrize("name", ["loadpull.dat", "loadpull_gamma.dat"])
def test_loadpull_missing_file_fails(tmp_path, name):
    write_loadpull(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(measure.MeasureError, match=f"{name}: file not found"):
        measure.measure_loadpull(tmp_path)


@pytest.mark.parametrize("name, row", [("loadpull.dat", 6000), ("loadpull_gamma.dat", 2)])
def test_loadpull_garbled_line_fails(tmp_path, name, row):
    write_loadpull(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    lines[row] = lines[row].replace("e", "x", 1)
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match=f"{name}: line {row + 1}"):
        measure.measure_loadpull(tmp_path)


@pytest.mark.parametrize("column", ["iport", "load_phase"])
def test_loadpull_missing_column_fails(tmp_path, column):
    time = axis(12e-9)
    columns = loadpull_columns(time)
    del columns[column]
    write(tmp_path / "loadpull.dat", time, **columns)
    gamma_sweep(tmp_path, -1 / 3)
    with pytest.raises(measure.MeasureError, match=f"missing column.*{column}"):
        measure.measure_loadpull(tmp_path)


def test_loadpull_command_line(tmp_path):
    write_loadpull(tmp_path, load_phase=225.0)
    lines = run_main(["loadpull", "--dir", str(tmp_path)])
    assert list(lines) == ["vds_peak_v", "vds_min_v", "pload_dbm", "pload_settle_db", "gamma_mag", "gamma_deg"]
    assert lines["pload_dbm"] == pytest.approx(10 * math.log10(20.0), abs=0.01)
    assert lines["gamma_deg"] == pytest.approx(225.0, abs=1e-4)


# input match

def match_sweep(folder, impedance, source=1.0, start=1.92e9, stop=1.98e9, points=61):
    """An AC record of a load of impedance(frequency) ohm behind 50 ohm, fed from source volts."""
    frequency = np.linspace(start, stop, points)
    load = np.array([impedance(value) for value in frequency], dtype=complex)
    port = source * load / (load + 50)
    names = ["frequency", "vin_re", "vin_im", "vsrc_re", "vsrc_im"]
    header = "".join(f" {column:<17}" for column in names)
    data = np.column_stack([frequency, port.real, port.imag, np.full(points, source), np.zeros(points)])
    np.savetxt(folder / "input_match.dat", data, fmt="% .10e", header=header, comments="")
    return folder


@pytest.mark.parametrize("ohms, s11_db", [
    (75.0, 20 * math.log10(0.2)),
    (25.0, 20 * math.log10(1 / 3)),
    (50 + 50j, 20 * math.log10(1 / math.sqrt(5))),
    (57 + 23j, 20 * math.log10(abs((7 + 23j) / (107 + 23j)))),
])
def test_s11_of_a_known_load(tmp_path, ohms, s11_db):
    figures = measure.measure_input_match(match_sweep(tmp_path, lambda frequency: ohms))
    assert figures["s11_f0_db"] == pytest.approx(s11_db, abs=0.01)
    assert figures["s11_worst_db"] == pytest.approx(s11_db, abs=0.01)


def test_s11_uses_the_source_voltage(tmp_path):
    figures = measure.measure_input_match(match_sweep(tmp_path, lambda frequency: 75.0, source=0.5))
    assert figures["s11_f0_db"] == pytest.approx(20 * math.log10(0.2), abs=0.01)


def series_rlc(frequency, centre):
    # 50 ohm in series with 5 nH, resonant at centre
    omega = 2 * np.pi * frequency
    henries = 5e-9
    farads = 1 / ((2 * np.pi * centre) ** 2 * henries)
    return 50 + 1j * (omega * henries - 1 / (omega * farads))


@pytest.mark.parametrize("centre, worst_mhz", [(1.93e9, 1980), (1.97e9, 1920)])
def test_s11_worst_over_the_band_at_either_end(tmp_path, centre, worst_mhz):
    figures = measure.measure_input_match(match_sweep(tmp_path, lambda frequency: series_rlc(frequency, centre)))
    load = series_rlc(worst_mhz * 1e6, centre)
    assert figures["s11_worst_mhz"] == pytest.approx(worst_mhz, abs=1e-6)
    assert figures["s11_worst_db"] == pytest.approx(20 * math.log10(abs((load - 50) / (load + 50))), abs=0.01)
    at_f0 = series_rlc(F0, centre)
    assert figures["s11_f0_db"] == pytest.approx(20 * math.log10(abs((at_f0 - 50) / (at_f0 + 50))), abs=0.05)


def test_s11_outside_the_band_does_not_count(tmp_path):
    # a bad match below 1.92 GHz and above 1.98 GHz, 75 ohm inside
    def impedance(frequency):
        return 75.0 if 1.92e9 <= frequency <= 1.98e9 else 500.0

    figures = measure.measure_input_match(match_sweep(tmp_path, impedance, start=1.90e9, stop=2.00e9, points=101))
    assert figures["s11_worst_db"] == pytest.approx(20 * math.log10(0.2), abs=0.01)


@pytest.mark.parametrize("start, stop", [(1.93e9, 1.98e9), (1.92e9, 1.97e9)])
def test_s11_sweep_short_of_the_band_fails(tmp_path, start, stop):
    match_sweep(tmp_path, lambda frequency: 75.0, start=start, stop=stop, points=51)
    with pytest.raises(measure.MeasureError, match="does not cover"):
        measure.measure_input_match(tmp_path)


def test_s11_with_no_source_fails(tmp_path):
    match_sweep(tmp_path, lambda frequency: 75.0, source=0.0)
    with pytest.raises(measure.MeasureError, match="source voltage is zero"):
        measure.measure_input_match(tmp_path)


def test_s11_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="input_match.dat: file not found"):
        measure.measure_input_match(tmp_path)


def test_s11_garbled_line_fails(tmp_path):
    path = match_sweep(tmp_path, lambda frequency: 75.0) / "input_match.dat"
    lines = path.read_text().splitlines()
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="input_match.dat: line 31"):
        measure.measure_input_match(tmp_path)


def test_s11_record_of_time_fails(tmp_path):
    time = axis(1e-9)
    write(tmp_path / "input_match.dat", time, vin_re=np.ones_like(time), vin_im=np.zeros_like(time),
          vsrc_re=np.ones_like(time), vsrc_im=np.zeros_like(time))
    with pytest.raises(measure.MeasureError, match="frequency"):
        measure.measure_input_match(tmp_path)


def test_input_match_command_line(tmp_path):
    match_sweep(tmp_path, lambda frequency: 75.0)
    lines = run_main(["input_match", "--dir", str(tmp_path)])
    assert list(lines) == ["s11_worst_db", "s11_worst_mhz", "s11_f0_db"]
    assert lines["s11_f0_db"] == pytest.approx(20 * math.log10(0.2), abs=0.01)
