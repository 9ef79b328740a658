import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import bench, classe  # noqa: E402
from model.classe import (F0, Decoupling, Gate, ModelError, Network, Package, Stage,  # noqa: E402
                          Switch, parabola, spice_number)

OMEGA = 2 * np.pi * F0


def ideal_switch(c_shunt, ron=0.05):
    return Switch(ron, np.array([0.0, 0.5, 1.0]), np.array([0.0, 0.0, 1.0]), np.array([0.0, 0.0, 1e3]),
                  np.array([0.0, 10.0]), np.array([c_shunt, c_shunt]),
                  np.array([-1.0, 0.0]), np.array([0.0, 0.0]), 0.0)


def ideal_stage(loaded_q=20.0):
    """Textbook class E into 50 ohm: choke feed, shunt C 0.1836/(wR), excess X 1.1525 R."""
    load = 50.0
    l0 = loaded_q * load / OMEGA
    network = Network(lfeed_h=200e-9, l0_h=l0 + 1.1525 * load / OMEGA, c0_f=1 / (OMEGA ** 2 * l0),
                      lm_h=1e-15, cm_f=1e-21, q_inductor=1e6, q_capacitor=1e6)
    package = Package(wire_h=1e-13, wire_ohm=1e-4, pad_f=1e-17)
    return Stage(ideal_switch(0.1836 / (OMEGA * load)), Gate.square(1.0, edge_s=5e-12), network,
                 Decoupling(1e-9, 1e-9, 1.0), package)


# the model

def test_ideal_class_e_power_and_peak():
    point = ideal_stage().run(1.0, cycles=60)
    assert point.pout_w() == pytest.approx(0.5768 / 50, rel=0.06)
    assert point.drain_eff_pct() > 98
    assert point.vds_peak_v() == pytest.approx(3.56, abs=0.25)


def test_power_scales_with_the_square_of_vdrain():
    stage = ideal_stage()
    low, high = stage.run(0.5, cycles=60), stage.run(1.0, cycles=60)
    assert high.pout_w() / low.pout_w() == pytest.approx(4.0, rel=0.02)


def test_gate_edge_charge_reaches_the_output_with_no_supply():
    stage = ideal_stage()
    stage.switch.cgd_f = 200e-15
    assert stage.run(0.0, cycles=30).pout_w() > 1e-6
    stage.switch.cgd_f = 0.0
    assert stage.run(0.0, cycles=30).pout_w() < 1e-12


def test_channel_follows_ron_then_saturates():
    switch = ideal_switch(1e-12, ron=4.0)
    switch.saturation_a = np.array([0.0, 0.0, 0.1])
    assert switch.channel_a(1.0, 0.01) == pytest.approx(0.01 / 4.0, rel=1e-3)
    assert switch.channel_a(1.0, 5.0) == pytest.approx(0.1, rel=1e-3)
    assert switch.channel_a(0.75, 0.01) == pytest.approx(0.5 * 0.01 / 4.0, rel=1e-3)
    assert switch.channel_a(0.2, 1.0) == 0.0
    # reversed, the drain is the source and the gate drive is taken from it
    assert switch.channel_a(0.5, -0.25) == pytest.approx(-switch.channel_a(0.75, 0.25))
    assert switch.channel_a(0.5, -0.25) < 0


def test_ground_wires_as_one_inductance():
    # (8 + 2 (7 x 0.3 + 21 x 0.2)) / 64 nH
    assert Package().ground_h() == pytest.approx(0.3219e-9, rel=1e-3)
    assert Package().ground_ohm() == pytest.approx(6.25e-3)


def test_network_values_from_the_netlist():
    network = Network.from_spice()
    assert network.lfeed_h == pytest.approx(6.243e-9)
    assert network.c0_f == pytest.approx(0.4081e-12)
    assert network.inductor_ohm(30 / OMEGA) == pytest.approx(1.0)
    assert network.capacitor_ohm(1 / (100 * OMEGA)) == pytest.approx(1.0)


def test_network_without_defaults_fails(tmp_path):
    path = tmp_path / "network.spice"
    path.write_text(".subckt network vdrain drain out pgnd lfeed=6n l0=18n\n.ends\n")
    with pytest.raises(ModelError, match="c0"):
        Network.from_spice(path)
    path.write_text("* nothing here\n")
    with pytest.raises(ModelError, match="no .subckt"):
        Network.from_spice(path)


def test_spice_numbers():
    assert spice_number("6.243n") == pytest.approx(6.243e-9)
    assert spice_number("12.2522e9") == pytest.approx(12.2522e9)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(ModelError):
        spice_number("n6")


def test_parabola_recovers_its_coefficients():
    vdrain = np.linspace(0.3, 1.42, 7)
    assert parabola(vdrain, 2 - 3 * vdrain + 5 * vdrain ** 2) == pytest.approx((2, -3, 5))
    with pytest.raises(ModelError):
        parabola(vdrain[:2], vdrain[:2])


def test_switch_and_gate_tables_are_checked():
    with pytest.raises(ModelError):
        Switch(1.0, np.array([1.0, 0.0]), np.array([0.0, 1.0]), np.array([0.0, 1.0]), np.array([0.0, 1.0]),
               np.array([1e-12, 1e-12]), np.array([-1.0, 0.0]), np.array([0.0, 0.0]), 0.0)
    with pytest.raises(ModelError):
        ideal_switch(0.0)
    with pytest.raises(ModelError, match="one period"):
        Gate(np.linspace(0, 0.5 / F0, 100), np.zeros(100))


# measurements of the block runs

def test_channel_table():
    gate = np.linspace(0, 2.0, 101)
    current = np.clip(gate - 0.6, 0, None) * 0.0125
    ron, share = bench.channel_table(gate, current, 1.8)
    assert ron == pytest.approx(0.05 / 0.015)
    assert np.interp(1.2, gate, share) == pytest.approx(0.5)
    with pytest.raises(bench.BenchError):
        bench.channel_table(gate, current, 2.5)
    with pytest.raises(bench.BenchError):
        bench.channel_table(gate, -current, 1.8)


def test_capacitance_table_of_a_junction():
    # q(v) = 2 C0 (sqrt(1 + v) - 1), so C(v) = C0 / sqrt(1 + v)
    c0 = 700e-15
    time = np.linspace(0, 20e-9, 20001)
    volts = 5.5 * time / time[-1]
    current = c0 / np.sqrt(1 + volts) * np.gradient(volts, time)
    levels, capacitance = bench.capacitance_table(time, volts, current)
    assert np.interp(0.05, levels, capacitance) == pytest.approx(c0 / np.sqrt(1.05), rel=1e-3)
    assert np.interp(5.05, levels, capacitance) == pytest.approx(c0 / np.sqrt(6.05), rel=1e-3)
    with pytest.raises(bench.BenchError, match="ramp covers"):
        bench.capacitance_table(time, volts * 0.5, current)
    with pytest.raises(bench.BenchError, match="at or below zero"):
        bench.capacitance_table(time, volts, -current)


def test_edge_charge_rising_and_falling_apart():
    time = np.linspace(0, 6e-9, 6001)
    gate = 1.8 * (np.clip((time - 2e-9) / 100e-12, 0, 1) - np.clip((time - 4e-9) / 50e-12, 0, 1))
    current = np.zeros_like(time)
    current[(time > 2e-9) & (time < 2.1e-9)] = 1.5e-12 / 100e-12
    current[(time > 4e-9) & (time < 4.05e-9)] = -0.6e-12 / 50e-12
    rise, fall, swing = bench.edge_charge(time, current, gate)
    assert rise == pytest.approx(1.5e-12, rel=0.02)
    assert fall == pytest.approx(-0.6e-12, rel=0.02)
    assert swing == pytest.approx(1.8)
    with pytest.raises(bench.BenchError, match="rising"):
        bench.edge_charge(time, current, np.concatenate((gate[:4000], gate[2000:4001])))
    with pytest.raises(bench.BenchError, match="does not move"):
        bench.edge_charge(time, current, np.zeros_like(time))


def test_diode_table_starts_at_zero_current():
    volts = np.linspace(-0.8, 0.0, 41)
    current = 1e-14 * (np.exp(-volts / 0.026) - 1)
    table_v, table_a = bench.diode_table(volts, current + 2e-9)
    assert table_a[-1] == 0.0
    assert table_a[0] == pytest.approx(current[0], rel=1e-6)
    with pytest.raises(bench.BenchError, match="at 0 V"):
        bench.diode_table(volts, current + 2e-4)
    with pytest.raises(bench.BenchError, match="not at 0 V"):
        bench.diode_table(volts - 0.1, current)
    with pytest.raises(bench.BenchError, match="no forward"):
        bench.diode_table(volts, -current)


def test_ngspice_log_problems():
    assert bench.log_problem(0, "No. of Data Rows : 41\n") is None
    assert "failed" in bench.log_problem(1, "")
    assert "failed" in bench.log_problem(0, "Error: unknown subckt: xhold\n")
    assert bench.log_problem(0, "Warning: source stepping failed\n") == "did not converge"
    assert bench.log_problem(0, "doAnalyses: TRAN:  Timestep too small; time = 1e-7\n") == "did not converge"


def test_stalled_integration_fails(monkeypatch):
    monkeypatch.setattr(classe, "MAX_EVALUATIONS", 500)
    with pytest.raises(ModelError, match="stalled"):
        ideal_stage().run(1.0, cycles=20)


def test_decoupling_fit():
    freq = np.logspace(6, 10, 81)
    omega = 2 * np.pi * freq
    admittance = 1j * omega * 9e-12 + 1 / (4.0 + 1 / (1j * omega * 20e-12))
    fit = bench.decoupling_fit(freq, admittance)
    assert fit.local_f == pytest.approx(9e-12, rel=0.01)
    assert fit.bulk_f == pytest.approx(20e-12, rel=0.01)
    assert fit.bulk_ohm == pytest.approx(4.0, rel=0.01)
    with pytest.raises(bench.BenchError):
        bench.decoupling_fit(freq, 1 / (1.0 + 1 / (1j * omega * 20e-12)) + 1 / (1j * omega * 1e-9))


def test_gate_period_takes_the_last_period():
    time = np.linspace(0, 10 / F0, 5001)
    gate = bench.gate_period(time, 0.9 + 0.9 * np.sin(2 * np.pi * F0 * time))
    assert gate.time_s[-1] == pytest.approx(time[-1])
    assert gate.at(time[-1] - 0.25 / F0)[0] == pytest.approx(0.0, abs=1e-3)
    assert gate.at(time[-1] - 0.75 / F0)[0] == pytest.approx(1.8, abs=1e-3)
    with pytest.raises(bench.BenchError):
        bench.gate_period(time[:100], time[:100])


def test_stage_deck_takes_the_corner(tmp_path):
    deck = bench.stage_deck("/corner/header.spice", "/corner/cells.spice")
    assert ".include /corner/header.spice" in deck
    assert ".include stage.spice" not in deck
    assert ".param vdd=" not in deck


def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(bench.BenchError, match="not found"):
        bench.load_stage(tmp_path)
    (tmp_path / "channel.dat").write_text(" v-sweep ichan\n 0.0 1e-9\n 0.5 garbled\n")
    with pytest.raises(Exception, match="not numeric|unreadable"):
        bench.block_tables(tmp_path, 1.8)
