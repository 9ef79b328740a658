import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import bench, classe  # noqa: E402
import measure  # noqa: E402
from model.classe import (F0, Decoupling, Gate, ModelError, Network, Package, Stage,  # noqa: E402
                          Switch, envelope_fit, parabola, spice_number)

OMEGA = 2 * np.pi * F0


def ideal_switch(c_shunt, ron=0.05, edge_v=(0.0, 10.0), rise_f=(0.0, 0.0), fall_f=(0.0, 0.0)):
    return Switch(ron, np.array([0.0, 0.5, 1.0]), np.array([0.0, 0.0, 1.0]), np.array([0.0, 0.0, 1e3]),
                  np.array([0.0, 10.0]), np.array([c_shunt, c_shunt]),
                  np.array([-1.0, 0.0]), np.array([0.0, 0.0]),
                  np.array(edge_v), np.array(rise_f), np.array(fall_f))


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
    stage.switch = ideal_switch(stage.switch.cds_f[0], rise_f=(200e-15, 200e-15), fall_f=(200e-15, 200e-15))
    assert stage.run(0.0, cycles=30).pout_w() > 1e-6
    stage.switch = ideal_switch(stage.switch.cds_f[0])
    assert stage.run(0.0, cycles=30).pout_w() < 1e-12


def test_supply_current_and_power():
    point = ideal_stage().run(1.0, cycles=60)
    assert point.idrain_a() == pytest.approx(point.pdrain_w() / 1.0)
    assert 100 * point.pout_w() / point.idrain_a() == pytest.approx(point.drain_eff_pct())


def test_output_phase_follows_the_gate_clock():
    # The same gate a quarter period later puts the output a quarter period later.
    stage = ideal_stage()
    early = stage.run(1.0, cycles=40)
    stage.gate = Gate(stage.gate.time_s + 0.25 / F0, stage.gate.volts, stage.gate.period_s)
    late = stage.run(1.0, cycles=40)
    shift = measure.carrier_phase_deg(*early.output_v(), F0) - measure.carrier_phase_deg(*late.output_v(), F0)
    assert (shift + 180) % 360 - 180 == pytest.approx(90.0, abs=1.0)


# gate edges

def edge_switch():
    # rising edges push less charge at a high drain than falling edges draw
    return ideal_switch(1e-12, edge_v=(0.0, 1.0, 3.0), rise_f=(800e-15, 500e-15, 500e-15),
                        fall_f=(800e-15, 700e-15, 700e-15))


def test_both_edges_move_the_mean_of_their_tables():
    switch = edge_switch()
    assert switch.edge_current_a(1.0, 2e10) == pytest.approx(600e-15 * 2e10)
    assert switch.edge_current_a(1.0, -2e10) == pytest.approx(-600e-15 * 2e10)
    assert switch.edge_current_a(0.5, 2e10) == pytest.approx(700e-15 * 2e10)
    assert switch.edge_current_a(-0.5, -2e10) == pytest.approx(-800e-15 * 2e10)
    assert switch.edge_current_a(5.0, 2e10) == pytest.approx(600e-15 * 2e10)


def test_channel_adds_drain_capacitance_while_the_gate_is_up():
    switch = edge_switch()
    # the mean of the two tables falls by 200 fF per volt from 0 to 1 V
    assert switch.capacitance_f(0.5) == pytest.approx(1e-12)
    assert switch.capacitance_f(0.5, 1.5) == pytest.approx(1e-12 + 1.5 * 200e-15)
    assert switch.capacitance_f(2.0, 1.5) == pytest.approx(1e-12)
    assert switch.capacitance_f(-0.5, 1.5) == pytest.approx(1e-12)


def loop_charge(switch, first_v, second_v, swing=1.8, steps=3601):
    """Charge into the drain over a gate rise at first_v, the drain to second_v, a fall there and back."""
    gate = np.linspace(0, swing, steps)
    drain = np.linspace(first_v, second_v, steps)
    charge = 0.0
    for vg0, vg1 in zip(gate[:-1], gate[1:]):
        charge += switch.edge_current_a(first_v, vg1 - vg0)
    for v0, v1 in zip(drain[:-1], drain[1:]):
        charge -= (switch.capacitance_f((v0 + v1) / 2, swing) - switch.capacitance_f((v0 + v1) / 2)) * (v1 - v0)
    for vg0, vg1 in zip(gate[::-1][:-1], gate[::-1][1:]):
        charge += switch.edge_current_a(second_v, vg1 - vg0)
    return charge


@pytest.mark.parametrize("first_v, second_v", [(0.0, 0.6), (0.6, 0.0), (2.0, 0.2), (-0.5, 3.5)])
def test_edges_move_no_charge_round_a_cycle(first_v, second_v):
    # a turn-on at one drain voltage and a turn-off at another
    switch = edge_switch()
    assert abs(switch.edge_current_a(first_v, 1.0) - switch.edge_current_a(second_v, 1.0)) > 50e-15
    assert loop_charge(switch, first_v, second_v) == pytest.approx(0.0, abs=1e-17)


class Point:
    def __init__(self, vdrain, pout_mw, idrain_ma):
        self.vdrain = vdrain
        self._pout, self._idrain = 1e-3 * pout_mw, 1e-3 * idrain_ma

    def pout_w(self):
        return self._pout

    def idrain_a(self):
        return self._idrain

    def drain_eff_pct(self):
        return 100 * self._pout / (self.vdrain * self._idrain)


def test_envelope_fit_of_exact_parabolas():
    vdrain = np.linspace(0.3, 1.42, 12)
    points = [Point(v, 0.9 - 1.1 * v + 9.6 * v * v, -1.5 + 15 * v + 0.5 * v * v) for v in vdrain]
    fit = envelope_fit(points)
    assert fit["pout_mw"][0] == pytest.approx((0.9, -1.1, 9.6))
    assert fit["idrain_ma"][0] == pytest.approx((-1.5, 15, 0.5))
    assert fit["pout_mw"][1] < 1e-9 and fit["idrain_ma"][1] < 1e-9
    assert fit["eff_error_pct"] < 1e-6


@pytest.mark.parametrize("where", [0, 11])
def test_envelope_fit_residuals_find_the_worst_point(where):
    vdrain = np.linspace(0.3, 1.42, 12)
    points = [Point(v, 8 * v * v, 15 * v) for v in vdrain]
    points[where] = Point(vdrain[where], 8 * vdrain[where] ** 2 + 0.1, 15 * vdrain[where] - 0.2)
    fit = envelope_fit(points)
    pout_fit, idrain_fit = fit["pout_mw"][0], fit["idrain_ma"][0]
    pout_errors = [abs(np.polyval(pout_fit[::-1], p.vdrain) - 1e3 * p.pout_w()) for p in points]
    idrain_errors = [abs(np.polyval(idrain_fit[::-1], p.vdrain) - 1e3 * p.idrain_a()) for p in points]
    assert fit["pout_mw"][1] == pytest.approx(max(pout_errors)) and np.argmax(pout_errors) == where
    assert fit["idrain_ma"][1] == pytest.approx(max(idrain_errors)) and np.argmax(idrain_errors) == where
    assert 0.03 < fit["pout_mw"][1] < 0.1
    # the derived efficiency misses most where the current is least
    assert fit["eff_error_pct"] > (2 if where == 0 else 0.2)


def test_parabola_recovers_its_coefficients():
    vdrain = np.linspace(0.3, 1.42, 7)
    assert parabola(vdrain, 2 - 3 * vdrain + 5 * vdrain ** 2) == pytest.approx((2, -3, 5))
    with pytest.raises(ModelError):
        parabola(vdrain[:2], vdrain[:2])


def test_switch_and_gate_tables_are_checked():
    with pytest.raises(ModelError):
        Switch(1.0, np.array([1.0, 0.0]), np.array([0.0, 1.0]), np.array([0.0, 1.0]), np.array([0.0, 1.0]),
               np.array([1e-12, 1e-12]), np.array([-1.0, 0.0]), np.array([0.0, 0.0]),
               np.array([0.0, 1.0]), np.array([0.0, 0.0]), np.array([0.0, 0.0]))
    with pytest.raises(ModelError):
        ideal_switch(0.0)
    with pytest.raises(ModelError, match="edge_v"):
        ideal_switch(1e-12, edge_v=(1.0, 0.0))
    with pytest.raises(ModelError, match="edge table's drain voltages"):
        ideal_switch(1e-12, rise_f=(1e-15, 1e-15, 1e-15))
    with pytest.raises(ModelError, match="below zero"):
        ideal_switch(1e-12, fall_f=(1e-15, -1e-15))
    with pytest.raises(ModelError, match="capacitance negative"):
        ideal_switch(1e-12, rise_f=(0.0, 20e-12), fall_f=(0.0, 20e-12))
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


def edge_record(drain_dc, rise_c=1.5e-12, fall_c=0.6e-12):
    """A gate pulse with a DC channel current that follows it and an edge charge at each edge."""
    time = np.linspace(0, 6e-9, 6001)
    gate = 1.8 * (np.clip((time - 2e-9) / 100e-12, 0, 1) - np.clip((time - 4e-9) / 50e-12, 0, 1))
    static_gate = np.linspace(0, 1.8, 901)
    static = drain_dc * np.clip(static_gate - 0.7, 0, None) / 1.1
    current = np.interp(gate, static_gate, static)
    current[(time > 2e-9) & (time < 2.1e-9)] += rise_c / 100e-12
    current[(time > 4e-9) & (time < 4.05e-9)] -= fall_c / 50e-12
    return time, current, gate, static_gate, static


@pytest.mark.parametrize("rise_c, fall_c", [(1.5e-12, 0.6e-12), (0.6e-12, 1.5e-12)])
def test_edge_charges_beside_the_channel_current(rise_c, fall_c):
    time, current, gate, static_gate, static = edge_record(-0.1, rise_c, fall_c)
    rise, fall, swing = bench.edge_charges(time, current, gate, static_gate, static)
    assert rise == pytest.approx(rise_c, rel=0.02)
    assert fall == pytest.approx(fall_c, rel=0.02)
    assert swing == pytest.approx(1.8)


def test_edge_charges_fail_on_a_wrong_dc_sweep():
    time, current, gate, static_gate, static = edge_record(-0.1)
    with pytest.raises(bench.BenchError, match="off its DC value"):
        bench.edge_charges(time, current, gate, static_gate, 0.5 * static)
    with pytest.raises(bench.BenchError, match="DC sweep takes the gate to"):
        bench.edge_charges(time, current, gate, static_gate[:300], static[:300])
    # a gate that overshoots the sweep would read the channel's current as edge charge
    with pytest.raises(bench.BenchError, match="DC sweep takes the gate to"):
        bench.edge_charges(time, current, gate * 1.03, static_gate, static)


def test_edge_charges_need_one_edge_each_way():
    time, current, gate, static_gate, static = edge_record(0.0)
    with pytest.raises(bench.BenchError, match="rising"):
        bench.edge_charges(time, current, np.concatenate((gate[:4000], gate[2000:4001])), static_gate, static)
    with pytest.raises(bench.BenchError, match="does not move"):
        bench.edge_charges(time, current, np.zeros_like(time), static_gate, static)


def test_edge_table_from_the_block_runs(tmp_path):
    for volts, drain_dc in (("0", 0.0), ("1", -0.1)):
        time, current, gate, static_gate, static = edge_record(drain_dc, 1.5e-12 - 0.5e-12 * float(volts), 1.5e-12)
        (tmp_path / f"edge_dc_{volts}").write_text(
            " v-sweep iedge vedge\n" + "".join(f" {v} {i} {v}\n" for v, i in zip(static_gate, static)))
        (tmp_path / f"edge_tran_{volts}").write_text(
            " time iedge vedge\n" + "".join(f" {t} {i} {g}\n" for t, i, g in zip(time, current, gate)))
    edge_v, rise_f, fall_f = bench.edge_table(tmp_path, ["0", "1"])
    assert list(edge_v) == [0.0, 1.0]
    assert rise_f == pytest.approx([1.5e-12 / 1.8, 1.0e-12 / 1.8], rel=0.02)
    assert fall_f == pytest.approx([1.5e-12 / 1.8, 1.5e-12 / 1.8], rel=0.02)
    with pytest.raises(measure.MeasureError, match="not found"):
        bench.edge_table(tmp_path, ["0", "2"])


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


def test_header_at_another_vdrain():
    header = "* tt\n.temp 27\n.param vdd=1.8\n.param vdrain=1.35\n.include x.spice\n"
    assert ".param vdrain=0.3\n" in bench.header_at(header, 0.3)
    assert ".param vdrain=1.35" not in bench.header_at(header, 0.3)
    assert ".param vdd=1.8" in bench.header_at(header, 0.3)
    with pytest.raises(bench.BenchError, match="vdrain"):
        bench.header_at("* tt\n.param vdd=1.8\n", 0.3)


def test_phase_wraps_to_half_a_turn():
    assert bench.wrap_deg(190.0) == pytest.approx(-170.0)
    assert bench.wrap_deg(-190.0) == pytest.approx(170.0)
    assert bench.wrap_deg(-45.0) == pytest.approx(-45.0)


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
