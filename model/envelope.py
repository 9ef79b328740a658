#!/usr/bin/env python3
"""A W-CDMA uplink envelope through the model, and the ACLR of the restored output, at three corners."""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal import lfilter, lfilter_zi

CHIP_RATE = 3.84e6
ROLL_OFF = 0.22
SLOT_CHIPS = 2560
SLOTS = 15
SAMPLES_PER_CHIP = 64
CONVERGENCE_SAMPLES_PER_CHIP = (32, 64, 128)
SEED = 1950

# uplink reference channel, 12.2 kbps
DPDCH_SF = 64
DPCCH_SF = 256
BETA_D = 15 / 15
BETA_C = 8 / 15

VDRAIN_FLOOR = 0.3
VDRAIN_PEAK = 1.42
POLE_HZ = 20e6
SLEW_V_PER_S = 0.2e9
WARMUP_S = 2e-6

OFFSETS_HZ = (-10e6, -5e6, 5e6, 10e6)
LIMITS_DB = {5e6: 33.0, 10e6: 43.0}
CORNERS = ("tt", "ss_cold", "ff_hot")
MODEL = Path("build/model")
SWEEP_COLUMNS = ("vdrain", "pout_dbm", "phase_deg")
FIT_COLUMNS = ("corner", "quantity", "a0", "a1", "a2")


class EnvelopeError(Exception):
    pass


# the model's files

def read_rows(path, columns):
    path = Path(path)
    if not path.is_file():
        raise EnvelopeError(f"{path}: file not found (make model writes it)")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise EnvelopeError(f"{path}: no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise EnvelopeError(f"{path}: no rows")
    for line, row in enumerate(rows, start=2):
        if None in row or None in row.values():
            raise EnvelopeError(f"{path} line {line}: not as many fields as the header")
    return rows


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise EnvelopeError(f"{path} line {line}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise EnvelopeError(f"{path} line {line}: {text!r} is not a finite number")
    return value


@dataclass
class Sweep:
    """The model against VDRAIN at one corner, as a smooth curve through its points."""
    corner: str
    vdrain: np.ndarray
    pout_mw: np.ndarray
    phase_deg: np.ndarray

    def __post_init__(self):
        self.amplitude_curve = CubicSpline(self.vdrain, np.sqrt(self.pout_mw))
        self.phase_curve = CubicSpline(self.vdrain, np.deg2rad(self.phase_deg))

    def inside(self, vdrain):
        if np.min(vdrain) < self.vdrain[0] - 1e-9 or np.max(vdrain) > self.vdrain[-1] + 1e-9:
            raise EnvelopeError(f"{self.corner}: VDRAIN {np.min(vdrain):.4g} to {np.max(vdrain):.4g} V "
                                f"leaves the sweep's {self.vdrain[0]} to {self.vdrain[-1]} V")
        return vdrain

    def amplitude(self, vdrain):
        """Output amplitude in square-root mW."""
        return self.amplitude_curve(self.inside(vdrain))

    def phase_rad(self, vdrain):
        return self.phase_curve(self.inside(vdrain))


def read_sweep(folder, corner):
    path = Path(folder) / f"sweep_{corner}.csv"
    rows = read_rows(path, SWEEP_COLUMNS)
    table = np.array([[number(row[name], path, line) for name in SWEEP_COLUMNS]
                      for line, row in enumerate(rows, start=2)])
    vdrain, pout_dbm, phase_deg = table.T
    if len(vdrain) < 4:
        raise EnvelopeError(f"{path}: {len(vdrain)} points, at least 4 are needed")
    if np.any(np.diff(vdrain) <= 0):
        raise EnvelopeError(f"{path}: vdrain does not rise from row to row")
    if vdrain[0] > VDRAIN_FLOOR + 1e-9 or vdrain[-1] < VDRAIN_PEAK - 1e-9:
        raise EnvelopeError(f"{path}: sweep covers {vdrain[0]} to {vdrain[-1]} V, "
                            f"not {VDRAIN_FLOOR} to {VDRAIN_PEAK} V")
    return Sweep(corner, vdrain, 10 ** (pout_dbm / 10), phase_deg)


def read_fit(folder, corners):
    """The Pout parabola (a0, a1, a2 in mW, mW/V, mW/V^2) of each corner."""
    path = Path(folder) / "fit.csv"
    rows = read_rows(path, FIT_COLUMNS)
    fits = {}
    for line, row in enumerate(rows, start=2):
        if row["quantity"] != "pout_mw" or row["corner"] not in corners:
            continue
        if row["corner"] in fits:
            raise EnvelopeError(f"{path} line {line}: a second pout_mw row for {row['corner']}")
        fits[row["corner"]] = tuple(number(row[name], path, line) for name in ("a0", "a1", "a2"))
    for corner in corners:
        if corner not in fits:
            raise EnvelopeError(f"{path}: no pout_mw row for corner {corner}")
        a0, a1, a2 = fits[corner]
        if min(a1 + 2 * a2 * VDRAIN_FLOOR, a1 + 2 * a2 * VDRAIN_PEAK) <= 0:
            raise EnvelopeError(f"{path}: the {corner} parabola does not rise over "
                                f"{VDRAIN_FLOOR} to {VDRAIN_PEAK} V, so it has no inverse there")
    return fits


# signal

def ovsf(spreading_factor, index):
    """Channelisation code C(spreading_factor, index) of the OVSF tree."""
    if spreading_factor < 1 or spreading_factor & (spreading_factor - 1):
        raise EnvelopeError(f"spreading factor {spreading_factor} is not a power of 2")
    codes = np.ones((1, 1))
    while len(codes) < spreading_factor:
        doubled = np.empty((2 * len(codes), 2 * len(codes)))
        doubled[0::2] = np.hstack([codes, codes])
        doubled[1::2] = np.hstack([codes, -codes])
        codes = doubled
    return codes[index]


def spread(bits, code):
    return (bits[:, None] * code).ravel()


def scrambling(count, rng):
    # The uplink's complex (HPSK) scrambling, with seeded sequences in place of the Gold codes.
    first = rng.choice((-1.0, 1.0), count)
    second = rng.choice((-1.0, 1.0), count)
    n = np.arange(count)
    return first * (1 + 1j * (-1.0) ** n * second[2 * (n // 2)])


def uplink_chips(slots, rng):
    count = slots * SLOT_CHIPS
    dpdch = spread(rng.choice((-1.0, 1.0), count // DPDCH_SF), ovsf(DPDCH_SF, DPDCH_SF // 4))
    dpcch = spread(rng.choice((-1.0, 1.0), count // DPCCH_SF), ovsf(DPCCH_SF, 0))
    return (BETA_D * dpdch + 1j * BETA_C * dpcch) * scrambling(count, rng)


def rrc(freq, chip_rate=CHIP_RATE, roll_off=ROLL_OFF):
    """Root-raised-cosine amplitude response, 1 at the centre."""
    offset = np.abs(freq) / chip_rate
    inner, outer = (1 - roll_off) / 2, (1 + roll_off) / 2
    edge = np.cos(np.pi / (2 * roll_off) * (np.clip(offset, inner, outer) - inner))
    return np.where(offset <= inner, 1.0, np.where(offset >= outer, 0.0, edge))


def shaped(chips, samples_per_chip):
    """Chips through the RRC pulse, applied on the whole periodic record in frequency."""
    impulses = np.zeros(len(chips) * samples_per_chip, complex)
    impulses[::samples_per_chip] = chips
    freq = np.fft.fftfreq(len(impulses), 1 / (CHIP_RATE * samples_per_chip))
    signal = np.fft.ifft(np.fft.fft(impulses) * rrc(freq))
    return signal / np.sqrt(np.mean(np.abs(signal) ** 2))


def uplink(slots=SLOTS, samples_per_chip=SAMPLES_PER_CHIP, seed=SEED):
    return shaped(uplink_chips(slots, np.random.default_rng(seed)), samples_per_chip)


def papr_db(signal, percentile=100.0):
    power = np.abs(signal) ** 2
    return 10 * np.log10(np.percentile(power, percentile) / np.mean(power))


# mapping

def wanted_amplitude(signal):
    """Envelope scaled to 1 at its largest sample."""
    magnitude = np.abs(signal)
    return magnitude / np.max(magnitude)


def parabola_mw(vdrain, fit):
    a0, a1, a2 = fit
    return a0 + a1 * vdrain + a2 * vdrain ** 2


def inverse_parabola(pout_mw, fit):
    """VDRAIN on the rising side of the parabola, or at its vertex for a power below the vertex."""
    a0, a1, a2 = fit
    if a2 == 0:
        return (pout_mw - a0) / a1
    discriminant = np.maximum(a1 ** 2 + 4 * a2 * (pout_mw - a0), 0.0)
    return (-a1 + np.sqrt(discriminant)) / (2 * a2)


def linear_vdrain(amplitude):
    return VDRAIN_PEAK * amplitude


def predistorted_vdrain(amplitude, fit):
    return inverse_parabola(parabola_mw(VDRAIN_PEAK, fit) * amplitude ** 2, fit)


# envelope path

def floored(vdrain):
    return np.maximum(vdrain, VDRAIN_FLOOR)


def single_pole(signal, sample_rate, pole_hz=POLE_HZ):
    # exact for an input that is linear between samples, so a ramp comes out 1 / (2 pi f) late
    step = 2 * np.pi * pole_hz / sample_rate
    decay = np.exp(-step)
    gain = (1 - decay) / step
    numerator, denominator = [1 - gain, gain - decay], [1, -decay]
    state = lfilter_zi(numerator, denominator) * signal[0]
    return lfilter(numerator, denominator, signal, zi=state)[0]


def slew_limited(signal, sample_rate, slope=SLEW_V_PER_S):
    step = slope / sample_rate
    if np.all(np.abs(np.diff(signal)) <= step):
        return np.array(signal, dtype=float)
    out = [float(value) for value in signal]
    for n in range(1, len(out)):
        out[n] = out[n - 1] + min(max(out[n] - out[n - 1], -step), step)
    return np.array(out)


def pole_delay_s(pole_hz=POLE_HZ):
    return 1 / (2 * np.pi * pole_hz)


def envelope_path(vdrain, sample_rate, floor=True, pole=True, slew=True):
    if floor:
        vdrain = floored(vdrain)

    # The record is periodic, so the path first runs over the record's tail and
    # has settled by the time the record itself begins.
    lead = max(1, min(len(vdrain) - 1, round(WARMUP_S * sample_rate)))
    signal = np.concatenate([vdrain[-lead:], vdrain])
    if pole:
        signal = single_pole(signal, sample_rate)
    if slew:
        signal = slew_limited(signal, sample_rate)
    return signal[lead:]


# output

def delayed(signal, sample_rate, delay_s):
    if delay_s == 0:
        return signal
    freq = np.fft.fftfreq(len(signal), 1 / sample_rate)
    return np.fft.ifft(np.fft.fft(signal) * np.exp(-2j * np.pi * freq * delay_s))


def restored(signal, vdrain, amplitude, phase_rad, sample_rate, delay_s=0.0):
    """Output: amplitude from VDRAIN, phase the (delayed) input's plus the AM-PM at VDRAIN."""
    carrier = np.angle(delayed(signal, sample_rate, delay_s))
    return amplitude(vdrain) * np.exp(1j * (carrier + phase_rad(vdrain)))


# ACLR

def channel_power(spectrum, freq, centre_hz):
    return np.sum(spectrum * rrc(freq - centre_hz) ** 2)


def aclr_db(signal, sample_rate, offsets=OFFSETS_HZ):
    """Assigned channel over each adjacent channel, both through the RRC 0.22 filter, in dB."""
    reach = max(abs(offset) for offset in offsets) + (1 + ROLL_OFF) * CHIP_RATE / 2
    if reach >= sample_rate / 2:
        raise EnvelopeError(f"sample rate {sample_rate / 1e6:.4g} MHz does not hold the channel "
                            f"out to {reach / 1e6:.4g} MHz")
    if not np.all(np.isfinite(signal)):
        raise EnvelopeError("the signal has a sample that is not a finite number")
    spectrum = np.abs(np.fft.fft(signal)) ** 2
    freq = np.fft.fftfreq(len(signal), 1 / sample_rate)
    assigned = channel_power(spectrum, freq, 0.0)
    if not assigned > 0:
        raise EnvelopeError("no power in the assigned channel")

    # An adjacent channel with no power at all reads as an infinite ratio.
    with np.errstate(divide="ignore"):
        return {offset: 10 * np.log10(assigned / channel_power(spectrum, freq, offset)) for offset in offsets}


# cases

@dataclass(frozen=True)
class Case:
    label: str
    floor: bool = True
    pole: bool = True
    slew: bool = True
    am_pm: bool = True
    aligned: bool = True


STAGE_CASES = (
    Case("whole path, phase aligned"),
    Case("whole path, phase not aligned", aligned=False),
    Case("floor and the stage's amplitude only", pole=False, slew=False, am_pm=False),
)

ALONE_CASES = (
    Case("floor at 0.3 V", pole=False, slew=False, am_pm=False),
    Case("20 MHz path, phase aligned", floor=False, slew=False, am_pm=False),
    Case("20 MHz path, phase not aligned", floor=False, slew=False, am_pm=False, aligned=False),
    Case("slew limit", floor=False, pole=False, am_pm=False),
)

AM_PM_ALONE = Case("the model's AM-PM", floor=False, pole=False, slew=False)


def run_case(case, signal, vdrain, sample_rate, amplitude, phase_rad):
    path = envelope_path(vdrain, sample_rate, case.floor, case.pole, case.slew)
    delay = pole_delay_s() if case.aligned and case.pole else 0.0
    phase = phase_rad if case.am_pm else np.zeros_like
    return restored(signal, path, amplitude, phase, sample_rate, delay)


def ideal_amplitude(vdrain):
    return vdrain / VDRAIN_PEAK


def mappings(signal, fit):
    amplitude = wanted_amplitude(signal)
    return {"parabola": predistorted_vdrain(amplitude, fit), "linear": linear_vdrain(amplitude)}


def operating_point(vdrain, sample_rate, sweep):
    """Mean Pout, time at the floor and how near the path comes to the slew limit."""
    unlimited = envelope_path(vdrain, sample_rate, slew=False)
    limited = slew_limited(unlimited, sample_rate)
    output = sweep.amplitude(limited) ** 2
    return {"pout_dbm": 10 * np.log10(np.mean(output)),
            "floor_pct": 100 * np.mean(vdrain < VDRAIN_FLOOR),
            "slope_v_per_ns": np.max(np.abs(np.diff(unlimited))) * sample_rate * 1e-9,
            "limited_pct": 100 * np.mean(np.abs(limited - unlimited) > 1e-12)}


def corner_results(signal, sample_rate, sweep, fit):
    vdrains = mappings(signal, fit)
    leakage = {(case.label, name): aclr_db(run_case(case, signal, vdrain, sample_rate,
                                                      sweep.amplitude, sweep.phase_rad), sample_rate)
               for case in STAGE_CASES for name, vdrain in vdrains.items()}
    operating = {name: operating_point(vdrain, sample_rate, sweep) for name, vdrain in vdrains.items()}
    return leakage, operating


def alone_results(signal, sample_rate, sweeps):
    vdrain = linear_vdrain(wanted_amplitude(signal))
    leakage = {case.label: aclr_db(run_case(case, signal, vdrain, sample_rate, ideal_amplitude, np.zeros_like),
                                   sample_rate) for case in ALONE_CASES}
    for corner, sweep in sweeps.items():
        # Below 0.3 V the sweep has no phase, so the phase at 0.3 V is held.
        def held(volts, sweep=sweep):
            return sweep.phase_rad(floored(volts))
        output = run_case(AM_PM_ALONE, signal, vdrain, sample_rate, ideal_amplitude, held)
        leakage[f"{AM_PM_ALONE.label}, {corner}"] = aclr_db(output, sample_rate)
    return leakage


def convergence(sweep, fit, oversampling, slots, seed):
    rows = {}
    for samples_per_chip in oversampling:
        signal = uplink(slots, samples_per_chip, seed)
        rate = CHIP_RATE * samples_per_chip
        for name, vdrain in mappings(signal, fit).items():
            rows[(samples_per_chip, name)] = aclr_db(run_case(STAGE_CASES[0], signal, vdrain, rate,
                                                              sweep.amplitude, sweep.phase_rad), rate)
    return rows


def misses(leakage, corner):
    found = []
    for (label, mapping), figures in leakage.items():
        if not label.startswith("whole path"):
            continue
        for offset, value in figures.items():
            limit = LIMITS_DB[abs(offset)]
            if not value >= limit:
                found.append(f"{corner}, {mapping} mapping, {label}: {value:.1f} dB at "
                             f"{offset / 1e6:+.0f} MHz (at least {limit:.0f} dB)")
    return found


# report

def cells(figures):
    return " | ".join(f"{figures[offset]:.1f}" for offset in OFFSETS_HZ)


def heading(command, folder, files, seed):
    return [
        "# W-CDMA envelope through the model",
        "",
        f"Generated by {command}, seed {seed}, from {', '.join(str(Path(folder) / name) for name in files)}. "
        "Rerun the command to update it rather than editing it.",
        "",
        "The stage is driven as in envelope elimination and restoration. The amplitude of a W-CDMA uplink "
        "signal sets VDRAIN, and its phase rides on the carrier at IN. The output is rebuilt from the model's "
        "sweep: its amplitude is the square root of the model's Pout at the instantaneous VDRAIN, and its phase "
        "is the input's phase plus the model's AM-PM (phase_deg) at that VDRAIN. Both are cubic splines through "
        "the sweep's points. The parabola fitted to Pout is used only to predistort the mapping, so the "
        "difference between the sweep and the parabola shows up as leakage, as it would in the transmitter.",
        "",
    ]


def signal_section(signal, seed, slots, samples_per_chip):
    rate = CHIP_RATE * samples_per_chip
    own = aclr_db(signal, rate)
    return [
        "## Signal",
        "",
        f"The uplink carries a DPDCH on I (spreading factor {DPDCH_SF}, code {DPDCH_SF // 4}, gain factor "
        f"{BETA_D:.3g}) and a DPCCH on Q (spreading factor {DPCCH_SF}, code 0, gain factor {BETA_C:.4g}), as in "
        "the 12.2 kbps reference channel. Data bits and the two sequences of the complex (HPSK) scrambling are "
        f"drawn from numpy's generator with seed {seed}, in place of the standard's Gold codes. There are "
        f"{slots} slots of {SLOT_CHIPS} chips at {CHIP_RATE / 1e6:.2f} Mcps, shaped with a root-raised-cosine "
        f"pulse of roll-off {ROLL_OFF} and sampled at {samples_per_chip} samples a chip ({rate / 1e6:.2f} MHz). "
        "The pulse is applied in frequency over the whole record, which is periodic, so the input has no power "
        "beyond 2.34 MHz and its own ACLR is limited only by the arithmetic.",
        "",
        "| input figure | value |",
        "|---|---|",
        f"| peak-to-average ratio, largest sample (dB) | {papr_db(signal):.2f} |",
        f"| peak-to-average ratio, 99.9th percentile of power (dB) | {papr_db(signal, 99.9):.2f} |",
        f"| ACLR at -10, -5, +5, +10 MHz (dB) | {', '.join(f'{own[offset]:.0f}' for offset in OFFSETS_HZ)} |",
        "",
        "## Mapping and envelope path",
        "",
        f"The envelope's largest sample is mapped to {VDRAIN_PEAK} V, so nothing is clipped at the top. With "
        "predistortion (\"parabola\" below) the wanted Pout, proportional to the envelope squared, is turned "
        "into VDRAIN through the inverse of the corner's parabola Pout = a0 + a1 VDRAIN + a2 VDRAIN^2 (fit.csv, "
        "quantity pout_mw). Without it (\"linear\") VDRAIN is proportional to the envelope, the ideal class-E "
        f"law. VDRAIN then never goes below {VDRAIN_FLOOR} V, passes a single pole at {POLE_HZ / 1e6:.0f} MHz "
        f"and is held to {SLEW_V_PER_S / 1e9:.1f} V/ns. The pole delays the envelope by "
        f"{pole_delay_s() * 1e9:.2f} ns, and the phase path is delayed by the same amount (\"phase aligned\").",
        "",
        "ACLR is the power of the assigned channel over that of the adjacent channel, both through a "
        "root-raised-cosine filter of roll-off 0.22 at 3.84 Mcps, as TS 25.101 defines it (section \"Adjacent "
        "Channel Leakage power Ratio\"). A UE must reach 33 dB at 5 MHz and 43 dB at 10 MHz from the carrier.",
        "",
    ]


def corner_section(corner, leakage, operating):
    lines = [f"### {corner}", "",
             "| case | mapping | -10 MHz (dB) | -5 MHz (dB) | +5 MHz (dB) | +10 MHz (dB) |",
             "|---|---|---|---|---|---|"]
    lines += [f"| {label} | {mapping} | {cells(figures)} |" for (label, mapping), figures in leakage.items()]
    lines += ["", "| mapping | mean Pout (dBm) | time at the floor (%) | steepest VDRAIN slope into the "
              "slew limit (V/ns) | time on the slew limit (%) |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {point['pout_dbm']:.2f} | {point['floor_pct']:.2f} | {point['slope_v_per_ns']:.4f} "
              f"| {point['limited_pct']:.2f} |" for name, point in operating.items()]
    return lines + [""]


def alone_section(alone):
    lines = [
        "## Each impairment alone",
        "",
        "Here the stage is ideal: its output amplitude is proportional to VDRAIN and its phase is the input's. "
        "It is driven with the linear mapping, which it inverts exactly, so without an impairment the output "
        "is the input, and each row shows the leakage of its one impairment. The AM-PM rows use the corner's "
        "phase_deg, held at its 0.3 V value where VDRAIN goes below 0.3 V.",
        "",
        "| impairment | -10 MHz (dB) | -5 MHz (dB) | +5 MHz (dB) | +10 MHz (dB) |",
        "|---|---|---|---|---|",
    ]
    return lines + [f"| {label} | {cells(figures)} |" for label, figures in alone.items()] + [""]


def oversampling_section(corner, converged):
    lines = [
        "## Oversampling",
        "",
        f"The whole path at {corner}, phase aligned, at several sampling rates. Clipping at the floor and the "
        "AM-PM widen the spectrum, and what lies beyond half the sampling rate folds back onto the channels, "
        "so the figures should not move with the rate.",
        "",
        "| samples a chip | mapping | -10 MHz (dB) | -5 MHz (dB) | +5 MHz (dB) | +10 MHz (dB) |",
        "|---|---|---|---|---|---|",
    ]
    return lines + [f"| {rate} | {mapping} | {cells(figures)} |" for (rate, mapping), figures in converged.items()] + [""]


def misses_section(results):
    found = [miss for corner, (leakage, _) in results.items() for miss in misses(leakage, corner)]
    lines = ["## Misses", "",
             "Every whole-path figure below 33 dB at 5 MHz or 43 dB at 10 MHz is listed. The rows of each "
             "impairment alone and of the oversampling check are diagnostics and are not held to the limits.", ""]
    return lines + ([f"- {miss}" for miss in found] if found else ["- none"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, default=MODEL, help=f"the model's files (default {MODEL})")
    parser.add_argument("--slots", type=int, default=SLOTS, help=f"slots of the signal (default {SLOTS})")
    parser.add_argument("--samples-per-chip", type=int, default=SAMPLES_PER_CHIP,
                        help=f"oversampling (default {SAMPLES_PER_CHIP})")
    parser.add_argument("--seed", type=int, default=SEED, help=f"seed of the signal (default {SEED})")
    args = parser.parse_args(argv)
    command = " ".join(["python3 model/envelope.py", *argv])
    command = f"`make envelope` (`{command}`)" if not argv else f"`{command}`"

    try:
        fits = read_fit(args.model, CORNERS)
        sweeps = {corner: read_sweep(args.model, corner) for corner in CORNERS}
        signal = uplink(args.slots, args.samples_per_chip, args.seed)
        rate = CHIP_RATE * args.samples_per_chip
        results = {corner: corner_results(signal, rate, sweeps[corner], fits[corner]) for corner in CORNERS}
        alone = alone_results(signal, rate, sweeps)
        oversampling = sorted({*CONVERGENCE_SAMPLES_PER_CHIP, args.samples_per_chip})
        converged = convergence(sweeps[CORNERS[0]], fits[CORNERS[0]], oversampling, args.slots, args.seed)
    except EnvelopeError as error:
        print(f"envelope: {error}", file=sys.stderr)
        return 1

    files = ["fit.csv", *(f"sweep_{corner}.csv" for corner in CORNERS)]
    lines = heading(command, args.model, files, args.seed)
    lines += signal_section(signal, args.seed, args.slots, args.samples_per_chip)
    lines += ["## Results", ""]
    for corner, (leakage, operating) in results.items():
        lines += corner_section(corner, leakage, operating)
    lines += alone_section(alone)
    lines += oversampling_section(CORNERS[0], converged)
    lines += misses_section(results)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
