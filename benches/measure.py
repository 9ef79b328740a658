#!/usr/bin/env python3
"""Waveform measurements on the ngspice benches, printed as `name = number` lines."""

import argparse
import math
import os
import re
import sys
import warnings
from pathlib import Path

import numpy as np

F0 = 1.95e9
LOAD_OHM = 50.0
WINDOW_CYCLES = 10
MIN_EDGES = 5
IDLE_WINDOW_S = 100e-9
AFTER_FALL_S = 100e-9
CARRIER_FALL_WINDOW_S = 50e-9
BAND_MHZ = (1920, 1950, 1980)
MATCH_BAND_HZ = (1.92e9, 1.98e9)
SUPPLY_ORDERS = ("drain_drv_dda", "drain_dda_drv", "drv_drain_dda", "drv_dda_drain",
                 "dda_drain_drv", "dda_drv_drain")
MISMATCH_GAMMA = 1 / 3
GAMMA_TOLERANCE = 0.005
GAMMA_PHASE_TOLERANCE_DEG = 0.5


class MeasureError(Exception):
    pass


# data files

def load(path, columns, scale="time"):
    """Read a wrdata file and return its scale (time or frequency) and the named columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    text = path.read_text()
    lines = text.splitlines()
    if not text.strip():
        raise MeasureError(f"{path}: file is empty")

    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasureError(f"{path}: first line must be a header starting with '{scale}', "
                           f"found {lines[0].strip()[:60]!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)} "
                           f"(header has {' '.join(names)})")

    # loadtxt is fast but its row numbers are hard to relate to the file, so
    # a failure is traced again line by line for the message.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, skiprows=1, ndmin=2, comments=None)
    except ValueError:
        raise MeasureError(bad_line_message(path, lines, len(names))) from None
    if data.size == 0:
        raise MeasureError(f"{path}: header but no data rows")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows have {data.shape[1]} values, header names {len(names)}")
    if not np.all(np.isfinite(data)):
        row = int(np.argmax(~np.all(np.isfinite(data), axis=1)))
        raise MeasureError(f"{path}: non-finite value in data row {row + 1}")
    if len(data) < 2:
        raise MeasureError(f"{path}: only one data row")

    axis = data[:, 0]
    if np.any(np.diff(axis) <= 0):
        row = int(np.argmax(np.diff(axis) <= 0)) + 2
        raise MeasureError(f"{path}: {scale} does not increase at data row {row}")

    record = {name: data[:, names.index(name)] for name in columns}
    record[scale] = axis
    return record


def bad_line_message(path, lines, width):
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            return f"{path}: line {number} has {len(fields)} values, header names {width}"
        try:
            [float(field) for field in fields]
        except ValueError:
            return f"{path}: line {number} is not numeric: {line.strip()[:60]!r}"
    return f"{path}: unreadable data"


# windows and integrals

def last_cycles(time, f0, cycles=WINDOW_CYCLES, skip=0):
    """Bounds of `cycles` whole carrier periods, ending `skip` periods before the last sample."""
    stop = time[-1] - skip / f0
    return stop - cycles / f0, stop


def window(time, value, start, stop):
    """Samples between start and stop, with interpolated end points."""
    step = time[1] - time[0]
    if start < time[0] - 1e-3 * step:
        raise MeasureError(f"record runs {(time[-1] - time[0]) * 1e9:.3f} ns, "
                           f"too short for a window from {start * 1e9:.3f} ns")
    start = max(start, time[0])
    stop = min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return t, v


def integral(time, value):
    return float(np.sum((value[1:] + value[:-1]) * np.diff(time)) / 2)


def mean(time, value):
    return integral(time, value) / (time[-1] - time[0])


def fourier(time, value, freq):
    """Cosine and sine coefficients of value at freq over the span of time."""
    span = time[-1] - time[0]
    phase = 2 * np.pi * freq * time
    a = 2 / span * integral(time, value * np.cos(phase))
    b = 2 / span * integral(time, value * np.sin(phase))
    return a, b


def carrier_phase_deg(time, value, freq):
    """Phase of value's component at freq against cos(2 pi freq t), in degrees, positive when it leads."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 3:
        raise MeasureError(f"phase needs matching time and value records of three samples or more, "
                           f"got {time.shape} and {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("phase record holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("phase record's time does not increase")
    if (time[-1] - time[0]) * freq < 1 - 1e-6:
        raise MeasureError(f"phase record spans {(time[-1] - time[0]) * freq:.3f} periods, not one or more")
    a, b = fourier(time, value, freq)
    if not np.hypot(a, b) > 1e-3 * float(np.max(np.abs(value))):
        raise MeasureError(f"no component at {freq:g} Hz to take a phase of")
    # a cos + b sin = A cos(wt + phase)
    return math.degrees(math.atan2(-b, a))


def amplitude(time, value, freq):
    return float(np.hypot(*fourier(time, value, freq)))


def fundamental_dbm(time, value, f0, load_ohm=LOAD_OHM):
    a, b = fourier(time, value, f0)
    return dbm((a * a + b * b) / (2 * load_ohm))


def dbm(watts):
    if not watts > 0:
        raise MeasureError(f"no power to express in dBm ({watts:g} W)")
    return 10 * math.log10(watts / 1e-3)


# gate edges

def swing_levels(value, *fractions):
    """Levels at fractions of the swing between the settled low and high.

    The settled levels are the medians of the samples below and above the
    middle of the range, so an overshoot or undershoot at an edge does not
    move the 10% and 90% points onto the ringing.
    """
    smallest, largest = float(np.min(value)), float(np.max(value))
    if not largest > smallest:
        raise MeasureError(f"signal is flat at {smallest:g} V, no levels to measure against")
    middle = (smallest + largest) / 2
    low = float(np.median(value[value <= middle]))
    high = float(np.median(value[value > middle]))
    return [low + fraction * (high - low) for fraction in fractions]


def crossings(time, value, level):
    """Interpolated times where value passes level, rising and falling."""
    above = value > level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])

    def when(index):
        share = (level - value[index]) / (value[index + 1] - value[index])
        return time[index] + share * (time[index + 1] - time[index])

    return when(rising), when(falling)


def transitions(time, value, low, high):
    """Durations of every complete fall (high to low) and rise (low to high).

    An edge is timed from the last time the signal left one level to the
    time it reaches the other, so a glitch or ringing on a plateau does not
    start an edge early.
    """
    low_up, low_down = crossings(time, value, low)
    high_up, high_down = crossings(time, value, high)
    events = sorted(
        [(t, "low_up") for t in low_up] + [(t, "low_down") for t in low_down]
        + [(t, "high_up") for t in high_up] + [(t, "high_down") for t in high_down])

    # Start with no state unless the window opens on a plateau, so a
    # half edge at the window start is never counted.
    state = "high" if value[0] > high else "low" if value[0] <= low else None
    left_high = left_low = None
    falls, rises = [], []
    for t, kind in events:
        if kind == "high_down":
            left_high = t
        elif kind == "low_up":
            left_low = t
        elif kind == "low_down":
            if state == "high":
                falls.append(t - left_high)
            state = "low"
        elif kind == "high_up":
            if state == "low":
                rises.append(t - left_low)
            state = "high"
    return np.array(falls), np.array(rises)


def worst_transition(durations, what):
    if len(durations) < MIN_EDGES:
        raise MeasureError(f"found {len(durations)} complete {what} edge(s) in the window, "
                           f"need at least {MIN_EDGES}")
    return float(np.max(durations))


def gate_times_ps(time, value):
    low, high = swing_levels(value, 0.1, 0.9)
    falls, rises = transitions(time, value, low, high)
    return (worst_transition(falls, "falling") * 1e12,
            worst_transition(rises, "rising") * 1e12)


def gate_figures(time, value):
    fall_ps, rise_ps = gate_times_ps(time, value)
    return {"gate_fall_ps": fall_ps, "gate_rise_ps": rise_ps, "duty_pct": duty_pct(time, value)}


def duty_pct(time, value):
    """Share of the span with value above the middle of its swing."""
    (level,) = swing_levels(value, 0.5)
    start = value[:-1] - level
    end = value[1:] - level
    crossing = (start > 0) != (end > 0)
    share = np.where(start > 0, 1.0, 0.0)
    share[crossing] = np.maximum(start, end)[crossing] / np.abs(start - end)[crossing]
    return 100 * float(np.sum(share * np.diff(time))) / (time[-1] - time[0])


def vds_at_turn_on(time, vgate, vds):
    """Highest drain voltage at a rising 50% crossing of the gate."""
    (level,) = swing_levels(vgate, 0.5)
    rising, _ = crossings(time, vgate, level)
    if len(rising) < MIN_EDGES:
        raise MeasureError(f"found {len(rising)} rising gate crossing(s) in the window, "
                           f"need at least {MIN_EDGES}")
    return float(np.max(np.interp(rising, time, vds)))


# efficiency

def drain_eff_pct(pout_w, pdrain_w):
    if not pdrain_w > 0:
        raise MeasureError(f"drain supply power is {pdrain_w * 1e3:g} mW, no efficiency")
    return 100 * pout_w / pdrain_w


def pae_pct(pout_w, pdrain_w, pdrv_w, pdda_w, pin_w):
    pdc_w = pdrain_w + pdrv_w + pdda_w
    if not pdc_w > 0:
        raise MeasureError(f"total supply power is {pdc_w * 1e3:g} mW, no efficiency")
    return 100 * (pout_w - pin_w) / pdc_w


def available_input_w(path, value):
    """The available input power that the deck wrote as a constant column."""
    level = float(value[0])
    if not level > 0:
        raise MeasureError(f"{path}: available input power is {level:g} W, not positive")
    if np.max(np.abs(value - level)) > 1e-6 * level:
        raise MeasureError(f"{path}: available input power is not constant "
                           f"({np.min(value):g} to {np.max(value):g} W)")
    return level


# switch gate against the on-chip rails: PGND and the driver's rail that the bench writes as vdrv

def gate_rail_figures(vgate, vdrv):
    """Peak of GATE against PGND and its excursions beyond VDRV and PGND, all against PGND."""
    over = float(np.max(vgate - vdrv))
    under = float(np.max(-vgate))
    return {
        "gate_peak_v": float(np.max(vgate)),
        "gate_over_vdrv_v": over,
        "gate_under_pgnd_v": under,
        "gate_excursion_v": max(over, under),
    }


def final_inverter_stress(vgate, vdrv, drv):
    """Peak VDS and VGS of the final inverter, worst of its nfet and pfet."""
    return {
        "final_vds_peak_v": float(max(np.max(vgate), np.max(vdrv - vgate))),
        "final_vgs_peak_v": float(max(np.max(drv), np.max(vdrv - drv))),
    }


# harmonics, port power and reflection

def harmonic_dbc(time, value, f0, order):
    """Level of the order-th harmonic of value against its fundamental, in dB."""
    carrier = amplitude(time, value, f0)
    if not carrier > 0:
        raise MeasureError("no fundamental to measure the harmonics against")
    harmonic = amplitude(time, value, order * f0)
    if not harmonic > 0:
        raise MeasureError(f"harmonic {order} is exactly zero, no level in dB")
    return 20 * math.log10(harmonic / carrier)


def delivered_power_w(time, volts, amps, f0):
    """0.5 Re(V I*) of the f0 components of a port's voltage and the current into it."""
    volts_cos, volts_sin = fourier(time, volts, f0)
    amps_cos, amps_sin = fourier(time, amps, f0)
    return 0.5 * (volts_cos * amps_cos + volts_sin * amps_sin)


def reflection(path, record):
    """S11 against the source resistance, from the port and source voltages of an AC run.

    The source sits behind a resistance equal to the reference, so the port
    voltage is (1 + S11)/2 of the source's.
    """
    source = record["vsrc_re"] + 1j * record["vsrc_im"]
    if np.any(np.abs(source) == 0):
        raise MeasureError(f"{path}: source voltage is zero, no reflection to measure")
    port = record["vin_re"] + 1j * record["vin_im"]
    return 2 * port / source - 1


def constant_column(path, value, what):
    level = float(value[0])
    # relative, since some columns are times of a few nanoseconds
    if np.max(np.abs(value - level)) > 1e-9 * abs(level) + 1e-30:
        raise MeasureError(f"{path}: {what} is not constant ({np.min(value):g} to {np.max(value):g})")
    return level


# benches

def measure_top(folder, f0=F0):
    columns = ["out", "vds", "vgate", "pgnd", "vdda", "vdrv", "pdrain", "pdrv", "pdda",
               "idrain", "idrv", "idda"]
    path = Path(folder) / "top.dat"
    record = load(path, columns + ["drv", "pin_avail"])
    pin_w = available_input_w(path, record["pin_avail"])
    time = record["time"]
    start, stop = last_cycles(time, f0)
    cut = {name: window(time, record[name], start, stop) for name in columns}

    # output power and settling
    pout_dbm = fundamental_dbm(*cut["out"], f0)
    before = window(time, record["out"], *last_cycles(time, f0, skip=WINDOW_CYCLES))
    settle_db = abs(pout_dbm - fundamental_dbm(*before, f0))
    pout_w = 1e-3 * 10 ** (pout_dbm / 10)

    # supply power
    pdrain_w = mean(*cut["pdrain"])
    pdrv_w = mean(*cut["pdrv"])
    pdda_w = mean(*cut["pdda"])

    pgnd_t, pgnd = cut["pgnd"]

    return {
        "pout_dbm": pout_dbm,
        "pdrain_mw": 1e3 * pdrain_w,
        "pdrv_mw": 1e3 * pdrv_w,
        "pdda_mw": 1e3 * pdda_w,
        "pdc_mw": 1e3 * (pdrain_w + pdrv_w + pdda_w),
        "drain_eff_pct": drain_eff_pct(pout_w, pdrain_w),
        "pae_pct": pae_pct(pout_w, pdrain_w, pdrv_w, pdda_w, pin_w),
        "vds_peak_v": float(np.max(record["vds"])),
        "vds_peak_settled_v": float(np.max(cut["vds"][1])),
        **gate_figures(*cut["vgate"]),
        "vds_turn_on_v": vds_at_turn_on(*cut["vgate"], cut["vds"][1]),
        "pgnd_f0_v": amplitude(pgnd_t, pgnd, f0),
        "pgnd_2f0_v": amplitude(pgnd_t, pgnd, 2 * f0),
        "vdda_ripple_v": amplitude(*cut["vdda"], f0),
        "vdrv_min_v": float(np.min(cut["vdrv"][1])),
        "settle_db": settle_db,
        "pin_avail_mw": 1e3 * pin_w,
        **gate_rail_figures(record["vgate"], record["vdrv"]),
        **final_inverter_stress(record["vgate"], record["vdrv"], record["drv"]),
        "h2_dbc": harmonic_dbc(*cut["out"], f0, 2),
        "h3_dbc": harmonic_dbc(*cut["out"], f0, 3),
        "idrain_ma": 1e3 * mean(*cut["idrain"]),
        "idrv_ma": 1e3 * mean(*cut["idrv"]),
        "idda_ma": 1e3 * mean(*cut["idda"]),
    }


def measure_band(folder):
    figures = {}
    for mhz in BAND_MHZ:
        f0 = mhz * 1e6
        record = load(Path(folder) / f"band_{mhz}.dat", ["out"])
        time = record["time"]
        cut = window(time, record["out"], *last_cycles(time, f0))
        figures[f"pout_{mhz}_dbm"] = fundamental_dbm(*cut, f0)
    powers = list(figures.values())
    figures["flatness_db"] = max(powers) - min(powers)
    return figures


def measure_driver(folder, f0=F0, name="driver"):
    record = load(Path(folder) / f"{name}.dat", ["vgate"])
    time = record["time"]
    return gate_figures(*window(time, record["vgate"], *last_cycles(time, f0)))


def measure_supply(folder, f0=F0):
    """Largest VDRAIN node impedance below the carrier, and where it is."""
    record = load(Path(folder) / "supply.dat", ["zvdrain"], scale="frequency")
    below = record["frequency"] < f0
    if np.count_nonzero(below) < 2:
        raise MeasureError(f"sweep has {np.count_nonzero(below)} point(s) below "
                           f"{f0 / 1e6:g} MHz, need at least 2")
    frequency = record["frequency"][below]
    impedance = record["zvdrain"][below]
    if np.any(impedance < 0):
        raise MeasureError("negative impedance magnitude in the sweep")
    peak = int(np.argmax(impedance))
    return {"vdrain_zpeak_ohm": float(impedance[peak]),
            "vdrain_zpeak_mhz": float(frequency[peak]) / 1e6}


def measure_core(folder, f0=F0):
    return measure_driver(folder, f0, "core")


def measure_idle(folder):
    paths = sorted(Path(folder).glob("idle_*.dat"))
    if not paths:
        raise MeasureError(f"{folder}: no idle_*.dat files")

    figures = {}
    settled, peaks, vds_peaks = [], [], []
    for path in paths:
        order = path.stem[len("idle_"):]
        if not re.fullmatch(r"\w+", order):
            raise MeasureError(f"{path}: supply order {order!r} cannot form a figure name")
        record = load(path, ["idrain", "vds"])
        time = record["time"]
        current = np.abs(record["idrain"])
        settled_ma = 1e3 * mean(*window(time, current, time[-1] - IDLE_WINDOW_S, time[-1]))
        figures[f"idle_current_{order}_ma"] = settled_ma
        settled.append(settled_ma)
        peaks.append(1e3 * float(np.max(current)))
        vds_peaks.append(float(np.max(record["vds"])))

    figures["idle_current_ma"] = max(settled)
    figures["idle_current_peak_ma"] = max(peaks)
    figures["idle_vds_peak_v"] = max(vds_peaks)
    return figures


def measure_vdda_fall(folder):
    """Peak drain voltage and VDRAIN current during and after a fast VDDA fall.

    The record must open with VDDA up and close with it down, with at least
    AFTER_FALL_S of record once it is below 10%, so that a turn-off at the end
    of the fall is inside it.
    """
    path = Path(folder) / "vdda_fall.dat"
    record = load(path, ["idrain", "vds", "vdda"])
    high, low = vdda_fall_times(path, record["time"], record["vdda"])
    return {
        "vdda_fall_ns": 1e9 * (low - high),
        "vdda_fall_vds_peak_v": float(np.max(record["vds"])),
        "vdda_fall_current_peak_ma": 1e3 * float(np.max(np.abs(record["idrain"]))),
    }


def vdda_fall_times(path, time, vdda):
    """Times at which the last VDDA fall passes 90% and 10% of VDDA's top.

    Fails unless the record opens with VDDA up, closes with it down, and runs
    on for AFTER_FALL_S once it is below 10%.
    """
    top = float(np.max(vdda))
    if not top > 0:
        raise MeasureError(f"{path}: VDDA never rises above 0 V")
    if vdda[0] < 0.9 * top:
        raise MeasureError(f"{path}: record opens with VDDA at {vdda[0]:.3f} V, "
                           f"not up near its {top:.3f} V")
    if vdda[-1] > 0.1 * top:
        raise MeasureError(f"{path}: record ends with VDDA still at {vdda[-1]:.3f} V")

    _, high_down = crossings(time, vdda, 0.9 * top)
    _, low_down = crossings(time, vdda, 0.1 * top)
    if not len(high_down) or not len(low_down):
        raise MeasureError(f"{path}: no VDDA fall through 90% and 10% of {top:.3f} V")
    if time[-1] - low_down[-1] < AFTER_FALL_S:
        raise MeasureError(f"{path}: record ends {(time[-1] - low_down[-1]) * 1e9:.1f} ns "
                           f"after the fall, need {AFTER_FALL_S * 1e9:g} ns")
    return float(high_down[-1]), float(low_down[-1])


def measure_vdda_fall_carrier(folder):
    """Drain and gate peaks over a VDDA fall with the carrier on, and the VDRAIN current after it.

    The current is the mean of its magnitude over the last CARRIER_FALL_WINDOW_S
    of the record, which the guards put at least 50 ns after the fall. The
    decoupling has settled well before that, and what is left is the carrier
    at IN reaching VDRAIN at f0.
    """
    path = Path(folder) / "vdda_fall_carrier.dat"
    record = load(path, ["idrain", "vds", "vgate", "vdrv", "vdda"])
    time = record["time"]
    high, low = vdda_fall_times(path, time, record["vdda"])
    after = window(time, np.abs(record["idrain"]), time[-1] - CARRIER_FALL_WINDOW_S, time[-1])
    return {
        "vdda_fall_ns": 1e9 * (low - high),
        "vds_peak_v": float(np.max(record["vds"])),
        **gate_rail_figures(record["vgate"], record["vdrv"]),
        "vdrain_current_after_ma": 1e3 * float(mean(*after)),
    }


# the enable

READY_DUTY_POINTS = 1.0
READY_SENSE_V = 5e-3
AFTER_EN_FALL_S = 50e-9


def periods(time, value, start, f0, count):
    """Windows of value over each of `count` carrier periods from start."""
    period = 1 / f0
    return [window(time, value, start + k * period, start + (k + 1) * period) for k in range(count)]


def cycle_duties(time, value, level, start, f0, count):
    """Duty in % of each of `count` carrier periods from start: the share of each period above level."""
    return np.array([100 * mean(t, (v > level).astype(float)) for t, v in periods(time, value, start, f0, count)])


def cycle_means(time, value, start, f0, count):
    """Mean of value over each of `count` carrier periods from start."""
    return np.array([mean(t, v) for t, v in periods(time, value, start, f0, count)])


def settled_from(values, tolerance):
    """Index of the first value from which every later one is within tolerance of zero, or None."""
    outside = np.flatnonzero(np.abs(values) > tolerance)
    if len(outside) == 0:
        return 0
    if outside[-1] == len(values) - 1:
        return None
    return int(outside[-1]) + 1


def measure_enable_off(folder, f0=F0):
    """Pout and the mean current of each rail with EN low and the carrier on, over the last ten cycles."""
    path = Path(folder) / "enable_off.dat"
    record = load(path, ["out", "vds", "vgate", "vdrvg", "idrain", "idrv", "idda"])
    time = record["time"]
    start, stop = last_cycles(time, f0)
    cut = {name: window(time, record[name], start, stop) for name in ("out", "idrain", "idrv", "idda")}
    return {
        "pout_off_dbm": fundamental_dbm(*cut["out"], f0),
        "idrain_off_ua": 1e6 * mean(*cut["idrain"]),
        "idrv_off_ua": 1e6 * mean(*cut["idrv"]),
        "idda_off_ua": 1e6 * mean(*cut["idda"]),
        "gate_peak_off_v": float(np.max(record["vgate"])),
        "vds_peak_off_v": float(np.max(record["vds"])),
        "vdrvg_off_v": float(record["vdrvg"][-1]),
    }


def measure_enable_ready(folder, f0=F0):
    """Ready time and Pout of a stage enabled with the carrier on, against one enabled throughout.

    Stage b's EN rises at t_en. Its duty is compared with stage a's period by
    period from t_en, at half of stage a's settled gate peak, and its pa_hold
    sense node (as VDRV less SENSE) likewise. The ready time is the later of
    the starts of the runs that then stay within READY_DUTY_POINTS and
    READY_SENSE_V up to t_meas. Pout of both is taken over the ten periods
    before t_meas, after VDRAIN has risen at the deck's ready time. Stage b's
    VDDA then falls: the drain peak covers its whole run and the VDRAIN
    current its last 50 ns.
    """
    path = Path(folder) / "enable_ready.dat"
    record = load(path, ["out_a", "out_b", "gate_a", "gate_b", "sense_a", "sense_b", "vds", "vdrv",
                         "vdda", "idrain", "t_en", "t_meas", "t_ready"])
    time = record["time"]
    t_en = constant_column(path, record["t_en"], "t_en")
    t_meas = constant_column(path, record["t_meas"], "t_meas")
    t_ready = constant_column(path, record["t_ready"], "t_ready")
    if not time[0] <= t_en < t_meas - WINDOW_CYCLES / f0:
        raise MeasureError(f"{path}: t_en {t_en * 1e9:g} ns and t_meas {t_meas * 1e9:g} ns leave no window")
    count = int((t_meas - t_en) * f0)
    meas_start = t_meas - WINDOW_CYCLES / f0
    level = 0.5 * float(np.max(window(time, record["gate_a"], meas_start, t_meas)[1]))
    duty_gap = (cycle_duties(time, record["gate_b"], level, t_en, f0, count)
                - cycle_duties(time, record["gate_a"], level, t_en, f0, count))
    sense_gap = (cycle_means(time, record["sense_b"], t_en, f0, count)
                 - cycle_means(time, record["sense_a"], t_en, f0, count))
    duty_k = settled_from(duty_gap, READY_DUTY_POINTS)
    sense_k = settled_from(sense_gap, READY_SENSE_V)
    if duty_k is None:
        raise MeasureError(f"{path}: stage b's duty is not within {READY_DUTY_POINTS:g} point of stage a's by t_meas")
    if sense_k is None:
        raise MeasureError(f"{path}: stage b's pa_hold is not back at rest by t_meas")
    pout_a = fundamental_dbm(*window(time, record["out_a"], meas_start, t_meas), f0)
    pout_b = fundamental_dbm(*window(time, record["out_b"], meas_start, t_meas), f0)
    vdda_fall_times(path, time, record["vdda"])
    after = window(time, np.abs(record["idrain"]), time[-1] - CARRIER_FALL_WINDOW_S, time[-1])
    return {
        "ready_ns": 1e9 * max(duty_k, sense_k) / f0,
        "duty_ready_ns": 1e9 * duty_k / f0,
        "hold_ready_ns": 1e9 * sense_k / f0,
        "deck_ready_ns": 1e9 * t_ready,
        "pout_enabled_dbm": pout_b,
        "pout_reference_dbm": pout_a,
        "pout_gap_db": abs(pout_b - pout_a),
        "vds_peak_v": float(np.max(record["vds"])),
        **gate_rail_figures(record["gate_b"], record["vdrv"]),
        "vdrain_current_after_ma": 1e3 * float(mean(*after)),
    }


def measure_enable_toggle(folder, f0=F0):
    """Drain and gate over EN rising, falling and rising again, and the VDRAIN current after the fall.

    The current is the mean of its magnitude over ten periods from
    AFTER_EN_FALL_S after EN's first fall through half of its swing.
    """
    path = Path(folder) / "enable_toggle.dat"
    record = load(path, ["en", "vds", "vgate", "vdrv", "idrain"])
    time = record["time"]
    level = 0.5 * float(np.max(record["en"]))
    rising, falling = crossings(time, record["en"], level)
    if len(rising) == 0:
        raise MeasureError(f"{path}: EN never rises through {level:g} V")
    if len(falling) == 0:
        raise MeasureError(f"{path}: EN never falls")
    start = falling[0] + AFTER_EN_FALL_S
    later = rising[rising > falling[0]]
    stop = start + WINDOW_CYCLES / f0
    if stop > time[-1] or (len(later) and stop > later[0]):
        raise MeasureError(f"{path}: no ten periods from {AFTER_EN_FALL_S * 1e9:g} ns after EN falls")
    return {
        "vds_peak_v": float(np.max(record["vds"])),
        **gate_rail_figures(record["vgate"], record["vdrv"]),
        "vdrain_current_off_ma": 1e3 * float(mean(*window(time, np.abs(record["idrain"]), start, stop))),
    }


# the carrier lost under a settled VDRAIN

AFTER_STOP_S = 100e-9


def measure_carrier_stop(folder, f0=F0):
    """Drain and gate over a run in which the carrier stops, and the VDRAIN current after the stop.

    The drain peak before the stop is over the ten periods before it, the
    whole-run peak over the whole record. The current is the mean of its
    magnitude over ten periods from AFTER_STOP_S after the stop.
    """
    path = Path(folder) / "carrier_stop.dat"
    record = load(path, ["vds", "vgate", "vdrv", "idrain", "t_cut"])
    time = record["time"]
    t_cut = constant_column(path, record["t_cut"], "t_cut")
    start = t_cut + AFTER_STOP_S
    stop = start + WINDOW_CYCLES / f0
    if stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"{path}: record ends {(time[-1] - t_cut) * 1e9:.1f} ns after the stop, "
                           f"need {(stop - t_cut) * 1e9:.1f} ns")
    before = window(time, record["vds"], t_cut - WINDOW_CYCLES / f0, t_cut)
    return {
        "vds_peak_v": float(np.max(record["vds"])),
        "vds_peak_before_v": float(np.max(before[1])),
        **gate_rail_figures(record["vgate"], record["vdrv"]),
        "vdrain_current_after_ma": 1e3 * float(mean(*window(time, np.abs(record["idrain"]), start, min(stop, time[-1])))),
    }


# drain below the substrate

DIODE_REST_A = 1e-6
CARRIER_LEVEL = 0.1


def carrier_start(time, carrier, level=CARRIER_LEVEL):
    """First time the carrier reaches `level` of its largest magnitude."""
    magnitude = np.abs(carrier)
    top = float(np.max(magnitude))
    if not top > 0:
        raise MeasureError("carrier is flat at 0 V, no start to measure from")
    return float(time[np.argmax(magnitude >= level * top)])


def forward_table(volts, current, rest_limit=DIODE_REST_A):
    """Drain-body forward current against drain voltage, taken as zero at 0 V."""
    if abs(volts[-1]) > 1e-9:
        raise MeasureError(f"diode sweep ends at {volts[-1]:g} V, not at 0 V")
    if abs(current[-1]) > rest_limit:
        raise MeasureError(f"diode sweep draws {current[-1] * 1e3:.3g} mA at 0 V, "
                           f"so its switch is not off")
    if not current[0] > 0:
        raise MeasureError(f"diode sweep gives {current[0] * 1e3:.3g} mA at {volts[0]:g} V, "
                           f"no forward current")
    return volts, current - current[-1]


def forward_charge(time, vds, volts, current):
    """Charge that the diode table passes at the drain voltage over the span of time.

    Above the sweep's 0 V end the junction is reverse biased and counts as zero.
    A drain below the sweep's low end fails rather than extrapolate.
    """
    lowest = float(np.min(vds))
    if lowest < volts[0]:
        raise MeasureError(f"drain reaches {lowest:.3f} V, below the diode sweep's {volts[0]:g} V")
    return integral(time, np.interp(vds, volts, current, right=0.0))


def measure_substrate(folder, f0=F0):
    """Least drain voltage and drain-body forward charge per cycle with VDRAIN held low."""
    folder = Path(folder)
    record = load(folder / "substrate.dat", ["vds", "carrier"])
    sweep = load(folder / "substrate_diode.dat", ["idiode"], scale="v-sweep")
    volts, current = forward_table(sweep["v-sweep"], sweep["idiode"])
    time, vds = record["time"], record["vds"]

    # the window and the ten cycles before it, both after the carrier starts
    start = carrier_start(time, record["carrier"])
    earlier = last_cycles(time, f0, skip=WINDOW_CYCLES)
    _, before = window(time, vds, *earlier)
    if earlier[0] < start:
        raise MeasureError(f"carrier starts at {start * 1e9:.3f} ns, inside the last "
                           f"{2 * WINDOW_CYCLES} cycles of the record")
    cut_t, cut_vds = window(time, vds, *last_cycles(time, f0))
    least = float(np.min(cut_vds))

    return {
        "vds_min_v": least,
        "vds_min_run_v": float(np.min(vds[time >= start])),
        "vds_min_settle_v": abs(least - float(np.min(before))),
        "forward_charge_pc": 1e12 * forward_charge(cut_t, cut_vds, volts, current) / WINDOW_CYCLES,
    }


def measure_input_range(folder, f0=F0):
    """Pout at the bottom of the input range and its distance from Pout at 1 mW."""
    powers = {}
    for level in ("ref", "low"):
        record = load(Path(folder) / f"input_{level}.dat", ["out"])
        time = record["time"]
        powers[level] = fundamental_dbm(*window(time, record["out"], *last_cycles(time, f0)), f0)
    return {
        "pout_ref_dbm": powers["ref"],
        "pout_low_dbm": powers["low"],
        "input_drop_db": abs(powers["ref"] - powers["low"]),
    }


def measure_idle_supplies(folder):
    """Current of each supply at rest, worst over the power-up orders.

    Each power-up run ends with every supply up and no carrier; the current is
    the mean over its last IDLE_WINDOW_S.
    """
    rails = ("idrain", "idrv", "idda")
    currents = {name: [] for name in rails}
    for order in SUPPLY_ORDERS:
        record = load(Path(folder) / f"idle_{order}.dat", list(rails))
        time = record["time"]
        for name in rails:
            rest = window(time, record[name], time[-1] - IDLE_WINDOW_S, time[-1])
            currents[name].append(1e3 * mean(*rest))
    return {f"idle_{name}_ma": max(currents[name]) for name in rails}


def measure_loadpull(folder, f0=F0):
    """Drain voltage and power into the mismatched load at one phase of its reflection.

    The deck writes the reflection of a copy of its load from an AC run; it
    must be the 2:1 mismatch at the phase that the deck was asked for.
    """
    folder = Path(folder)
    gamma_path = folder / "loadpull_gamma.dat"
    sweep = load(gamma_path, ["vin_re", "vin_im", "vsrc_re", "vsrc_im"], scale="frequency")
    nearest = int(np.argmin(np.abs(sweep["frequency"] - f0)))
    if abs(sweep["frequency"][nearest] - f0) > 1e-6 * f0:
        raise MeasureError(f"{gamma_path}: no point at {f0 / 1e6:g} MHz")
    gamma = reflection(gamma_path, sweep)[nearest]

    path = folder / "loadpull.dat"
    record = load(path, ["vport", "iport", "vds", "load_phase"])
    asked = constant_column(path, record["load_phase"], "load_phase")
    gamma_deg = math.degrees(np.angle(gamma)) % 360
    off_deg = abs((gamma_deg - asked + 180) % 360 - 180)
    if abs(abs(gamma) - MISMATCH_GAMMA) > GAMMA_TOLERANCE or off_deg > GAMMA_PHASE_TOLERANCE_DEG:
        raise MeasureError(f"{gamma_path}: load reflects {abs(gamma):.4f} at {gamma_deg:.2f} deg, "
                           f"not {MISMATCH_GAMMA:.4f} at {asked % 360:g} deg")

    time = record["time"]
    start, stop = last_cycles(time, f0)
    cut = {name: window(time, record[name], start, stop) for name in ("vport", "iport", "vds")}
    before = {name: window(time, record[name], *last_cycles(time, f0, skip=WINDOW_CYCLES))
              for name in ("vport", "iport")}
    pload_dbm = dbm(delivered_power_w(*cut["vport"], cut["iport"][1], f0))
    earlier_dbm = dbm(delivered_power_w(*before["vport"], before["iport"][1], f0))
    return {
        "vds_peak_v": float(np.max(record["vds"])),
        "vds_min_v": float(np.min(cut["vds"][1])),
        "pload_dbm": pload_dbm,
        "pload_settle_db": abs(pload_dbm - earlier_dbm),
        "gamma_mag": float(abs(gamma)),
        "gamma_deg": gamma_deg,
    }


def measure_input_match(folder, f0=F0, band=MATCH_BAND_HZ):
    """Worst S11 over the band, where it is, and S11 at f0, all in dB."""
    path = Path(folder) / "input_match.dat"
    record = load(path, ["vin_re", "vin_im", "vsrc_re", "vsrc_im"], scale="frequency")
    frequency = record["frequency"]
    low, high = band
    slack = 1e-6 * high
    if frequency[0] > low + slack or frequency[-1] < high - slack or not low <= f0 <= high:
        raise MeasureError(f"{path}: sweep {frequency[0] / 1e6:g} to {frequency[-1] / 1e6:g} MHz "
                           f"does not cover {low / 1e6:g} to {high / 1e6:g} MHz and f0")
    s11 = reflection(path, record)
    inside = (frequency >= low - slack) & (frequency <= high + slack)
    s11_db = 20 * np.log10(np.abs(s11[inside]))
    worst = int(np.argmax(s11_db))
    at_f0 = np.interp(f0, frequency, s11.real) + 1j * np.interp(f0, frequency, s11.imag)
    return {
        "s11_worst_db": float(s11_db[worst]),
        "s11_worst_mhz": float(frequency[inside][worst]) / 1e6,
        "s11_f0_db": float(20 * np.log10(abs(at_f0))),
    }


# command line

def format_figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} came out as {value}")
    number = np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="-")
    return f"{name} = {number}"


# each bench's measurement, called with its folder and the carrier frequency
BENCHES = {
    "top": measure_top,
    "band": lambda folder, f0: measure_band(folder),
    "driver": measure_driver,
    "core": measure_core,
    "idle": lambda folder, f0: {**measure_idle(folder), **measure_idle_supplies(folder),
                                **measure_vdda_fall(folder)},
    "supply": measure_supply,
    "substrate": measure_substrate,
    "vdda_fall": lambda folder, f0: measure_vdda_fall_carrier(folder),
    "input_range": measure_input_range,
    "loadpull": measure_loadpull,
    "input_match": measure_input_match,
    "carrier_stop": measure_carrier_stop,
    "enable_off": measure_enable_off,
    "enable_ready": measure_enable_ready,
    "enable_toggle": measure_enable_toggle,
}


def measure(bench, folder, f0=F0):
    if bench not in BENCHES:
        raise MeasureError(f"unknown bench {bench!r}")
    return BENCHES[bench](folder, f0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the waveforms an ngspice bench wrote.")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--dir", help="folder holding the data files (default: $SIGNOFF_DIR)")
    parser.add_argument("--f0", type=float, default=F0,
                        help="carrier frequency in Hz for every bench but band, idle and vdda_fall "
                             "(default: 1.95e9)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: error: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    if not args.f0 > 0:
        print("measure.py: error: --f0 must be positive", file=sys.stderr)
        return 2

    # Every figure is computed before any is printed, so a failed bench
    # leaves no partial set of numbers behind.
    try:
        figures = measure(args.bench, folder, args.f0)
        lines = [format_figure(name, value) for name, value in figures.items()]
    except MeasureError as error:
        print(f"measure.py: error: {args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
