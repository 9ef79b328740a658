import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import envelope  # noqa: E402
from model.envelope import CHIP_RATE, EnvelopeError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "envelope"
RATE = CHIP_RATE * 8


def short_uplink(samples_per_chip=8):
    return envelope.uplink(slots=1, samples_per_chip=samples_per_chip, seed=3)


def qpsk(chips, samples_per_chip=8, seed=5):
    rng = np.random.default_rng(seed)
    return envelope.shaped(rng.choice((-1.0, 1.0), chips) + 1j * rng.choice((-1.0, 1.0), chips), samples_per_chip)


def tone(freq, amplitude, count, rate=RATE):
    return amplitude * np.exp(2j * np.pi * freq * np.arange(count) / rate)


# signal

def test_ovsf_codes_follow_the_tree_and_are_orthogonal():
    assert list(envelope.ovsf(4, 1)) == [1, 1, -1, -1]
    assert list(envelope.ovsf(4, 2)) == [1, -1, 1, -1]
    codes = np.array([envelope.ovsf(64, index) for index in range(64)])
    assert np.array_equal(codes @ codes.T, 64 * np.eye(64))
    with pytest.raises(EnvelopeError, match="power of 2"):
        envelope.ovsf(48, 0)


def test_uplink_is_seeded_and_has_a_low_peak():
    signal = short_uplink()
    assert np.array_equal(signal, short_uplink())
    assert np.mean(np.abs(signal) ** 2) == pytest.approx(1.0)
    assert 2.5 < envelope.papr_db(signal) < 5.0
    assert envelope.papr_db(signal, 99.9) < envelope.papr_db(signal)


# ACLR

def test_clean_uplink_has_a_high_aclr():
    for value in envelope.aclr_db(short_uplink(), RATE).values():
        assert value > 200


@pytest.mark.parametrize("shift, leaking", [(5e6, 5e6), (-5e6, -5e6), (10e6, 10e6), (-10e6, -10e6)])
def test_a_shifted_copy_leaks_into_its_own_channel_only(shift, leaking):
    # 960 chips put 5 MHz on a whole number of bins, so the shifted copy stays periodic
    signal = qpsk(960)
    copy = 0.01 * signal * np.exp(2j * np.pi * shift * np.arange(len(signal)) / RATE)
    figures = envelope.aclr_db(signal + copy, RATE)
    assert figures[leaking] == pytest.approx(40.0, abs=0.01)
    for offset, value in figures.items():
        if offset != leaking:
            assert value > 150


def test_a_tone_on_the_filter_edge_is_weighted_by_the_rrc_squared():
    # A tone 2 MHz above the +5 MHz centre sits on the filter's edge:
    # cos(pi / 0.44 * (2.0 - 1.4976) / 3.84)^2 = 0.35307, 4.521 dB below the tone.
    count = 30720
    signal = tone(1e6, 1.0, count) + tone(7e6, 0.01, count)
    figures = envelope.aclr_db(signal, RATE)
    assert figures[5e6] == pytest.approx(40 + 4.521, abs=0.01)
    assert figures[-5e6] > 200 and figures[10e6] > 200


def test_aclr_refuses_a_rate_that_cannot_hold_the_far_channel_and_an_empty_channel():
    with pytest.raises(EnvelopeError, match="sample rate"):
        envelope.aclr_db(np.ones(1000, complex), CHIP_RATE * 4)
    with pytest.raises(EnvelopeError, match="assigned channel"):
        envelope.aclr_db(np.zeros(1000, complex), RATE)
    with pytest.raises(EnvelopeError, match="finite"):
        envelope.aclr_db(np.full(1000, np.nan, complex), RATE)


# mapping

@pytest.mark.parametrize("fit", [(0.5, 1.0, 8.0), (-2.0, 20.0, -4.0), (0.3, 11.0, 0.0)])
def test_inverse_parabola_takes_the_rising_root(fit):
    # a2 above zero, below zero (concave) and zero
    volts = np.linspace(0.3, 1.42, 29)
    assert np.allclose(envelope.inverse_parabola(envelope.parabola_mw(volts, fit), fit), volts, atol=1e-12)


def test_predistorted_mapping_puts_the_peak_at_1_42_v():
    fit = (0.5, 1.0, 8.0)
    amplitude = np.array([0.0, 0.5, 1.0])
    volts = envelope.predistorted_vdrain(amplitude, fit)
    assert volts[-1] == pytest.approx(1.42, abs=1e-12)
    wanted = envelope.parabola_mw(1.42, fit) / 4
    assert envelope.parabola_mw(volts[1], fit) == pytest.approx(wanted, rel=1e-12)
    # below the parabola's vertex there is no root; the vertex is returned and then floored
    assert volts[0] == pytest.approx(-1.0 / 16)
    assert np.array_equal(envelope.linear_vdrain(amplitude), [0.0, 0.71, 1.42])


# envelope path

def test_single_pole_delays_a_ramp_by_its_time_constant():
    rate = 1e9
    time = np.arange(2000) / rate
    ramp = 1e7 * time
    out = envelope.single_pole(ramp, rate)
    tau = 1 / (2 * math.pi * 20e6)
    assert envelope.pole_delay_s() == pytest.approx(tau)
    assert np.allclose(out[-500:], 1e7 * (time[-500:] - tau), rtol=1e-9)


def test_single_pole_is_3_db_down_at_20_mhz():
    rate = 2e9
    time = np.arange(20000) / rate
    out = envelope.single_pole(np.sin(2 * math.pi * 20e6 * time), rate)
    assert np.max(np.abs(out[-1000:])) == pytest.approx(1 / math.sqrt(2), rel=2e-3)


@pytest.mark.parametrize("start, stop", [(0.3, 1.42), (1.42, 0.3)])
def test_slew_limit_on_a_step(start, stop):
    rate = 10e9
    step = np.where(np.arange(200) < 10, start, stop)
    out = envelope.slew_limited(step, rate)
    moving = np.diff(out)[9:65]
    assert np.allclose(moving, np.sign(stop - start) * 0.02, atol=1e-12)
    assert out[65] == pytest.approx(stop)
    assert out[64] != pytest.approx(stop)


def test_slew_limit_passes_a_slower_signal_as_it_is():
    rate = 1e9
    ramp = 0.3 + 0.19 * np.arange(6)
    assert np.array_equal(envelope.slew_limited(ramp, rate), ramp)


def test_path_keeps_vdrain_on_or_above_the_floor():
    vdrain = envelope.linear_vdrain(envelope.wanted_amplitude(short_uplink()))
    assert np.min(vdrain) < 0.3
    path = envelope.envelope_path(vdrain, RATE)
    assert np.min(path) >= 0.3 - 1e-12
    assert np.max(path) <= 1.42 + 1e-12


# phase alignment

def test_aligned_phase_restores_a_delayed_envelope():
    signal = short_uplink(16)
    rate = CHIP_RATE * 16
    late = 2 / rate
    vdrain = envelope.linear_vdrain(envelope.wanted_amplitude(signal))
    moved = np.roll(vdrain, 2)

    def no_phase(volts):
        return np.zeros_like(volts)
    aligned = envelope.restored(signal, moved, envelope.ideal_amplitude, no_phase, rate, late)
    unaligned = envelope.restored(signal, moved, envelope.ideal_amplitude, no_phase, rate, 0.0)
    backwards = envelope.restored(signal, moved, envelope.ideal_amplitude, no_phase, rate, -late)
    assert min(envelope.aclr_db(aligned, rate).values()) > 200
    assert max(envelope.aclr_db(unaligned, rate).values()) < 40
    assert max(envelope.aclr_db(backwards, rate).values()) < max(envelope.aclr_db(unaligned, rate).values())


def test_aligned_phase_recovers_most_of_the_pole_cost():
    signal = short_uplink(16)
    rate = CHIP_RATE * 16
    vdrain = envelope.linear_vdrain(envelope.wanted_amplitude(signal))
    aligned, unaligned = (envelope.aclr_db(envelope.run_case(case, signal, vdrain, rate, envelope.ideal_amplitude,
                                                             np.zeros_like), rate)
                          for case in envelope.ALONE_CASES[1:3])
    for offset in envelope.OFFSETS_HZ:
        assert aligned[offset] > unaligned[offset] + 10


# operating point and misses

def test_operating_point_of_a_known_ramp():
    rate = 1e9
    # one period: 0.2 V, up to 1.42 V and back at 0.01 V/ns
    up = np.linspace(0.3, 1.42, 113)
    vdrain = np.concatenate([np.full(500, 0.2), up, np.full(500, 1.42), up[::-1]])
    sweep = envelope.Sweep("flat", np.array([0.3, 0.7, 1.0, 1.42]), np.full(4, 2.0), np.zeros(4))
    point = envelope.operating_point(vdrain, rate, sweep)
    assert point["pout_dbm"] == pytest.approx(10 * math.log10(2.0))
    assert point["floor_pct"] == pytest.approx(100 * 500 / len(vdrain))
    assert 0.008 < point["slope_v_per_ns"] < 0.01
    assert point["limited_pct"] == 0


@pytest.mark.parametrize("low, high", [(30.0, 36.0), (36.0, 30.0)])
def test_misses_name_the_side_that_misses(low, high):
    figures = {-10e6: 50.0, -5e6: low, 5e6: high, 10e6: float("nan")}
    found = envelope.misses({("whole path, phase aligned", "linear"): figures,
                             ("floor at 0.3 V", "linear"): {offset: 0.0 for offset in figures}}, "tt")
    side = "-5 MHz" if low < high else "+5 MHz"
    assert len(found) == 2
    assert side in found[0] and "30.0 dB" in found[0]
    assert "+10 MHz" in found[1]


# the model's files

def test_made_up_files_are_read():
    sweep = envelope.read_sweep(CASES, "tt")
    assert sweep.amplitude(np.array([1.42]))[0] ** 2 == pytest.approx(10 ** 1.24921, rel=1e-9)
    assert sweep.phase_rad(np.array([0.3]))[0] == pytest.approx(math.radians(13.86), rel=1e-9)
    fits = envelope.read_fit(CASES, envelope.CORNERS)
    assert fits["ss_cold"] == (0.39589, 0.23358, 7.2241)
    with pytest.raises(EnvelopeError, match="leaves the sweep"):
        sweep.amplitude(np.array([0.29]))


def copy_cases(tmp_path):
    folder = tmp_path / "model"
    shutil.copytree(CASES, folder)
    return folder


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("name, old, new, message", [
    ("sweep_ff_hot.csv", None, None, "file not found"),
    ("sweep_tt.csv", "phase_deg", "phase", "no column phase_deg"),
    ("sweep_tt.csv", "0.30,1.2430", "0.30,1.24x0", "'1.24x0' is not a number"),
    ("sweep_tt.csv", "0.30,1.2430", "0.30,nan", "not a finite number"),
    ("sweep_tt.csv", "0.30,1.2430,28.640,15.4955,13.860", "0.30,1.2430,28.640", "as many fields"),
    ("sweep_tt.csv", "0.30,", "0.31,", "covers 0.31"),
    ("sweep_tt.csv", "0.38,", "0.30,", "does not rise"),
    ("fit.csv", "ss_cold,pout_mw", "ss_cold,pout_w", "no pout_mw row for corner ss_cold"),
    ("fit.csv", "ff_hot,pout_mw,0.49703,", "ff_hot,pout_mw,,", "'' is not a number"),
    ("fit.csv", "tt,idrain_ma", "tt,pout_mw", "a second pout_mw row for tt"),
    ("fit.csv", "tt,pout_mw,0.46034,0.2716,8.4001", "tt,pout_mw,0.46034,-3,1", "does not rise"),
    ("fit.csv", "tt,pout_mw,0.46034,0.2716,8.4001,0.0335", "tt,pout_mw,0.46034,0.2716,8.4001,0.0335,1",
     "as many fields"),
])
def test_missing_or_garbled_files_fail(tmp_path, capsys, name, old, new, message):
    folder = copy_cases(tmp_path)
    if old is None:
        (folder / name).unlink()
    else:
        rewrite(folder / name, old, new)
    assert envelope.main(["--model", str(folder)]) == 1
    assert message in capsys.readouterr().err
