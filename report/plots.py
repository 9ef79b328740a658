#!/usr/bin/env python3
"""Plots of the datasheet, written into doc/plots by `make plots` and `make plot-model`."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CONFIG = "signoff/pintail.toml"
RUNS = Path("build/plots/runs")
PLOTS = Path("doc/plots")
MODEL = Path("build/model")
PLOT_CONFIG = Path("build/plots/plots.toml")
OWN_ROWS = "# the project's own rows"
JOBS = 3
EFFICIENCY_AGREEMENT_PCT = 5
LAYOUTS = Path("layout")
GDS_FOLDER = Path("build/layout")
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

WAVEFORM_CYCLES = 4
BAND_CARRIERS = ("1.92g", "1.93g", "1.94g", "1.95g", "1.96g", "1.97g", "1.98g")
SWEEP_CORNERS = ("tt", "ss_cold", "ff_hot")
INPUT_DBM = tuple(range(-6, 4))
VDRV_LEVELS = ("1.5", "1.56", "1.62", "1.68", "1.74", "1.8", "1.86", "1.92", "1.98")

# title, corner, --at settings: every corner and crossing that has a Pout row
BAND_RUNS = [
    ("tt", "tt", {}),
    ("ss_cold", "ss_cold", {}),
    ("ff_hot", "ff_hot", {}),
    ("ss_cold_rc_low", "ss_cold_rc_low", {}),
    ("ss, 85 C", "ss_cold", {"temp": ["85"]}),
]

# the drain peak's worst crossing beside the typical corner
WAVEFORM_RUNS = [
    ("tt", "tt", {}),
    ("ff, -40 C, 1.98 V, VDRAIN 1.42 V", "ff_hot", {"temp": ["-40"]}),
]
POUT_MIN_DBM = 10
VDS_MAX_V = 5.5
DPI = 100
MARK = {"Software": None, "Description": "written by report/plots.py"}


class PlotError(Exception):
    pass


# simulations

def plot_config():
    """The stage's configuration up to its own rows, so that a run simulates only the points asked for."""
    text = Path(CONFIG).read_text()
    head, marker, _ = text.partition(OWN_ROWS)
    if not marker:
        raise PlotError(f"{CONFIG} has no line {OWN_ROWS!r} to cut the project's own rows at")
    PLOT_CONFIG.parent.mkdir(parents=True, exist_ok=True)
    PLOT_CONFIG.write_text(head)
    return PLOT_CONFIG


def at_options(settings):
    return [word for key, values in settings.items() for word in ("--at", f"{key}={','.join(values)}")]


def sim_command(corner, out, settings, jobs=JOBS):
    return (["signoff", "sim", "-j", str(jobs), str(PLOT_CONFIG), "top", "--corner", corner,
             "--samples", "0", "--out", str(out)] + at_options(settings))


def command_text(corner, settings):
    """The run as a plot's title names it."""
    return " ".join([f"top --corner {corner}"] + at_options(settings))


def revision():
    """The commit the runs are made on, marked when tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        # The plots themselves are tracked, and the first plot of a run rewrites its file.
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  f":!{PLOTS}"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PlotError(f"cannot name the revision: {error}") from None
    return f"{commit} with uncommitted changes" if changed else commit


# What the top bench's measurement says of a run where the switch does not
# switch in every cycle: the drain draws no power, so there is no efficiency
# to give, or the gate has too few falling edges in the measured window.
STOPPED = re.compile(r"the post of bench top exited with \d+: measure\.py: error: top: "
                     r"(drain supply power is \S+ mW, no efficiency"
                     r"|found \d+ complete falling edge\(s\) in the window, need at least \d+)(?:; see \S+)?")


def printed_points(text, corner, stopped=None):
    """Figures of every line that signoff sim prints for the top bench at the corner, by settings.

    With a dict for stopped, a run whose measurement found the switch not
    switching in every cycle goes into it, by settings, with the measurement's
    words; any other failed line still fails."""
    points = {}
    for line in text.splitlines():
        head, colon, body = line.partition(": ")
        words = head.split()
        if not colon or words[:2] != ["top", corner]:
            continue
        settings = []
        for word in words[2:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise PlotError(f"cannot read the setting {word!r} in {line!r}")
            settings.append((key, value))
        match = STOPPED.fullmatch(body.strip())
        if stopped is not None and match:
            stopped[tuple(settings)] = match.group(1)
            continue
        figures = {}
        for pair in body.split(", "):
            key, equals, value = pair.partition("=")
            if not equals:
                raise PlotError(f"cannot read {pair!r} in {line!r}")
            figures[key] = float(value)
        points[tuple(settings)] = figures
    if not points and not stopped:
        raise PlotError(f"signoff sim printed no figures for top at {corner}")
    return points


def run_folder(out, corner, settings):
    name = "_".join([corner] + [f"{key}_{value}" for key, value in settings])
    folder = Path(out) / "spec" / "top" / name
    if not (folder / "top.dat").is_file():
        raise PlotError(f"{folder / 'top.dat'}: file not found")
    return folder


def simulate(corner, settings, name, allow_stopped=False):
    """Run the top bench at every combination of settings; return [(settings, folder, figures)].

    With allow_stopped, a run where the switch does not switch in every cycle is returned with
    figures {"stopped": 1.0, "pout_dbm": Pout measured at the carrier}."""
    out = RUNS / name
    command = sim_command(corner, out, settings)
    print(" ".join(command), flush=True)
    # A missed row (the stretch PAE row, say) exits 1 with every figure
    # printed, so the printed lines and the waveform files decide here.
    result = subprocess.run(command, capture_output=True, text=True)
    stopped = {} if allow_stopped else None
    try:
        points = printed_points(result.stdout, corner, stopped)
    except PlotError:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise PlotError(f"top at {corner}: no figures ({' / '.join(tail)})") from None
    wanted = 1
    for values in settings.values():
        wanted *= len(values)
    for point in stopped or {}:
        points[point] = {"stopped": 1.0, "pout_dbm": pout_at_carrier_dbm(run_folder(out, corner, point), measure.F0)}
    if len(points) != wanted:
        raise PlotError(f"top at {corner}: {len(points)} points printed, {wanted} asked for")
    return [(dict(point), run_folder(out, corner, point), figures) for point, figures in points.items()]


def carrier_hz(carrier):
    match = re.fullmatch(r"(\d+(?:\.\d+)?)g", carrier)
    if not match:
        raise PlotError(f"carrier {carrier!r} is not in GHz")
    return float(match.group(1)) * 1e9


def pout_at_carrier_dbm(folder, f0):
    """Pout at the carrier's own frequency over the last cycles of top.dat."""
    record = measure.load(Path(folder) / "top.dat", ["out"])
    time = record["time"]
    return measure.fundamental_dbm(*measure.window(time, record["out"], *measure.last_cycles(time, f0)), f0)


# plots

def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata=MARK)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_waveforms(panels, path, source, cycles=WAVEFORM_CYCLES):
    """panels: [(title, run folder), ...], side by side on one time scale."""
    figure, axes_row = plt.subplots(1, len(panels), figsize=(4.6 * len(panels), 3.8), sharey=True)
    for axes, (title, folder) in zip(np.atleast_1d(axes_row), panels):
        record = measure.load(Path(folder) / "top.dat", ["vds", "vgate"])
        time = record["time"]
        start, stop = measure.last_cycles(time, measure.F0, cycles)
        for name, label in (("vds", "drain (DRAIN - PGND)"), ("vgate", "switch gate (GATE - PGND)")):
            t, v = measure.window(time, record[name], start, stop)
            axes.plot(1e9 * (t - start), v, label=label, linewidth=1.2)
        axes.axhline(VDS_MAX_V, color="0.5", linestyle="--", linewidth=0.8, label=f"drain limit {VDS_MAX_V} V")
        axes.set_title(title, fontsize=9)
        axes.set_xlabel(f"time in the last {cycles} cycles (ns)")
        axes.set_ylim(-1.0, 6.6)
        axes.grid(alpha=0.3)
    np.atleast_1d(axes_row)[0].set_ylabel("voltage (V)")
    np.atleast_1d(axes_row)[0].legend(fontsize=7, loc="upper left")
    figure.suptitle(wrapped(source, 4.6 * len(panels)), fontsize=8)
    figure.tight_layout()
    save(figure, path)


def wrapped(text, inches):
    """Title lines folded to the figure's width at the 8 pt title font."""
    width = int(inches * 15)
    return "\n".join(textwrap.fill(line, width) for line in text.splitlines())


def plot_curves(curves, path, xlabel, panels, title):
    """curves: {label: [(x, {figure: value}), ...]}; panels: [(figure, axis label, limit or None)]."""
    width = max(7.0, 4.6 * len(panels))
    figure, axes_row = plt.subplots(1, len(panels), figsize=(width, 3.4 + 0.16 * title.count("\n")))
    title = wrapped(title, width)
    for axes, (name, label, limit) in zip(np.atleast_1d(axes_row), panels):
        for curve, points in curves.items():
            x, values = zip(*sorted((x, figures[name]) for x, figures in points))
            axes.plot(x, values, marker="o", markersize=3.5, label=curve)
        if limit is not None:
            axes.axhline(limit, color="0.5", linestyle="--", linewidth=0.8, label=f"limit {limit:g}")
        axes.set_xlabel(xlabel)
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
    if len(panels) == 1:
        axes_row.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    else:
        axes_row[0].legend(fontsize=7, loc="best")
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    save(figure, path)


def render_layout(gds, png):
    """Render with KLayout under $PYTHON_EXE and return the cell's box in um."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise PlotError("PYTHON_EXE is not set; it names the Python that has the klayout module")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PlotError("PDK_ROOT is not set; the layer colours come from the kit")
    script = Path(__file__).resolve().parent / "layout_png.py"
    result = subprocess.run([python, str(script), str(gds), str(Path(pdk) / LAYER_PROPERTIES), str(png)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"layout_png.py failed: {result.stderr.strip()}")
    try:
        left, bottom, right, top = (float(word) for word in result.stdout.split())
    except ValueError:
        raise PlotError(f"layout_png.py printed {result.stdout.strip()!r}, not a box") from None
    return left, bottom, right, top


def plot_layout(gds, path, source):
    gds = Path(gds)
    if not gds.is_file():
        raise PlotError(f"{gds}: file not found (make layout writes it)")
    raw = Path("build/plots") / f"{gds.stem}_raw.png"
    raw.parent.mkdir(parents=True, exist_ok=True)
    left, bottom, right, top = render_layout(gds, raw)
    width, height = right - left, top - bottom
    image = matplotlib.image.imread(raw)

    # One figure pixel for each image pixel, and no resampling, or the PNG
    # grows several times over.
    rows, columns = image.shape[:2]
    margin = {"left": 60, "right": 20, "bottom": 45, "top": 50}
    size = (columns + margin["left"] + margin["right"], rows + margin["bottom"] + margin["top"])
    figure = plt.figure(figsize=(size[0] / DPI, size[1] / DPI))
    axes = figure.add_axes((margin["left"] / size[0], margin["bottom"] / size[1],
                            columns / size[0], rows / size[1]))
    axes.imshow(image, extent=(0, width, 0, height), interpolation="none", aspect="auto")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{gds.stem} as drawn, {width:.2f} x {height:.2f} um\n{source}", fontsize=9)
    save(figure, path)


# model

def read_table(path, columns, words=()):
    """Rows of a CSV file as dicts, with every column but those in words as a float."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: file not found")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        missing = [column for column in columns if column not in header]
        if missing:
            raise PlotError(f"{path}: missing column(s) {', '.join(missing)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            entry = {}
            for column in columns:
                text = row[column]
                if column in words:
                    if not text:
                        raise PlotError(f"{path}: line {number}: empty {column}")
                    entry[column] = text
                    continue
                try:
                    entry[column] = float(text)
                except (TypeError, ValueError):
                    raise PlotError(f"{path}: line {number}: {column} {text!r} is not a number") from None
                if not math.isfinite(entry[column]):
                    raise PlotError(f"{path}: line {number}: {column} is {text}")
            rows.append(entry)
    if not rows:
        raise PlotError(f"{path}: no data rows")
    return rows


def read_model(folder):
    """The model's sweep, its fits and the transistor points, by corner."""
    folder = Path(folder)
    fits = read_table(folder / "fit.csv", ["corner", "quantity", "a0", "a1", "a2"], words=("corner", "quantity"))
    points = read_table(folder / "compare.csv",
                        ["corner", "vdrain", "pout_model_dbm", "eff_model_pct", "pout_stage_dbm", "eff_stage_pct",
                         "eff_error_pct", "phase_stage_deg"], words=("corner",))
    corners = list(dict.fromkeys(row["corner"] for row in fits))
    model = {}
    for corner in corners:
        coefficients = {row["quantity"]: (row["a0"], row["a1"], row["a2"]) for row in fits if row["corner"] == corner}
        for quantity in ("pout_mw", "idrain_ma"):
            if quantity not in coefficients:
                raise PlotError(f"{folder / 'fit.csv'}: no {quantity} fit at {corner}")
        stage = [row for row in points if row["corner"] == corner]
        if not stage:
            raise PlotError(f"{folder / 'compare.csv'}: no transistor points at {corner}")
        sweep = read_table(folder / f"sweep_{corner}.csv", ["vdrain", "pout_dbm", "eff_pct", "idrain_ma", "phase_deg"])
        sweep.sort(key=lambda row: row["vdrain"])
        model[corner] = {"sweep": sweep, "fit": coefficients, "stage": stage}
    return model


def parabola(coefficients, volts):
    a0, a1, a2 = coefficients
    return a0 + a1 * volts + a2 * volts ** 2


def fitted_efficiency_pct(fit, volts):
    """Drain efficiency from the Pout and VDRAIN current parabolas."""
    return 100 * parabola(fit["pout_mw"], volts) / (volts * parabola(fit["idrain_ma"], volts))


def efficiency_holds_from(model, agreement=EFFICIENCY_AGREEMENT_PCT):
    """Lowest check point from which the model's efficiency agrees at every higher one, every corner."""
    points = sorted({row["vdrain"] for data in model.values() for row in data["stage"]})
    bad = [row["vdrain"] for data in model.values() for row in data["stage"]
           if abs(row["eff_error_pct"]) > agreement]
    holding = [volts for volts in points if all(volts > worst for worst in bad)]
    if not holding:
        raise PlotError(f"the model's efficiency misses the transistors' by more than {agreement:g} points "
                        "at the highest check point")
    return holding[0]


def dbm(milliwatts):
    milliwatts = np.asarray(milliwatts, dtype=float)
    if np.any(milliwatts <= 0):
        raise PlotError("a parabola gives no power at some VDRAIN, so it has no dBm")
    return 10 * np.log10(milliwatts)


def plot_model(folder, path, source):
    model = read_model(folder)
    holds = efficiency_holds_from(model)
    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(9.5, 4.1))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, (corner, data) in enumerate(model.items()):
        colour = colours[index % len(colours)]
        volts = np.array([row["vdrain"] for row in data["sweep"]])
        stage_volts = [row["vdrain"] for row in data["stage"]]

        power.plot(volts, [row["pout_dbm"] for row in data["sweep"]], color=colour, label=f"{corner} model")
        power.plot(volts, dbm(parabola(data["fit"]["pout_mw"], volts)), color=colour, linestyle="--",
                   linewidth=0.9, label=f"{corner} parabola")
        power.plot(stage_volts, [row["pout_stage_dbm"] for row in data["stage"]], "o",
                   color=colour, markersize=5, label=f"{corner} transistors")

        efficiency.plot(volts, [row["eff_pct"] for row in data["sweep"]], color=colour)
        efficiency.plot(volts, fitted_efficiency_pct(data["fit"], volts), color=colour, linestyle="--", linewidth=0.9)
        efficiency.plot(stage_volts, [row["eff_stage_pct"] for row in data["stage"]], "o",
                        color=colour, markersize=5)

    efficiency.axvspan(holds, max(row["vdrain"] for data in model.values() for row in data["sweep"]),
                       color="0.85", zorder=0,
                       label=f"model within {EFFICIENCY_AGREEMENT_PCT:g} points of the transistors")
    power.set_ylabel("Pout into 50 ohm (dBm)")
    efficiency.set_ylabel("drain efficiency (%), dashed from the two parabolas")
    for axes in (power, efficiency):
        axes.set_xlabel("VDRAIN (V)")
        axes.grid(alpha=0.3)
    power.legend(fontsize=7)
    efficiency.legend(fontsize=7, loc="lower right")
    figure.suptitle(wrapped("Pout and drain efficiency against VDRAIN: model (line), parabolas (dashed), "
                            f"transistors (dots)\n{source}", 9.5), fontsize=9)
    figure.tight_layout()
    save(figure, path)


def plot_ampm(folder, path, source):
    model = read_model(folder)
    figure, axes = plt.subplots(figsize=(7, 4.1))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, (corner, data) in enumerate(model.items()):
        colour = colours[index % len(colours)]
        axes.plot([row["vdrain"] for row in data["sweep"]], [row["phase_deg"] for row in data["sweep"]],
                  color=colour, label=f"{corner} model")
        axes.plot([row["vdrain"] for row in data["stage"]], [row["phase_stage_deg"] for row in data["stage"]], "o",
                  color=colour, markersize=5, label=f"{corner} transistors")
    axes.set_xlabel("VDRAIN (V)")
    axes.set_ylabel("phase of Pout at f0 against the corner's VDRAIN (deg)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.suptitle(wrapped(f"AM-PM: the output's phase against VDRAIN\n{source}", 7), fontsize=9)
    figure.tight_layout()
    save(figure, path)


# targets

def carrier_settings(carriers):
    return {"f0": list(carriers)}


def dbm_to_watts_text(dbm):
    """An available input power for --at pin_avail, in mW with the m suffix."""
    return f"{10 ** (dbm / 10):.4g}m"


def made_by(runs):
    return f"make plots on revision {revision()}, signoff sim of the top bench: " + "; ".join(runs)


def write_points(path, key, curves, names=("pout_dbm", "drain_eff_pct", "pae_pct", "gate_fall_ps")):
    lines = [",".join(["curve", key, *names])]
    for curve, points in curves.items():
        for x, figures in sorted(points, key=lambda point: point[0]):
            lines.append(",".join([curve, f"{x:g}", *(f"{figures.get(name, math.nan):.4f}" for name in names)]))
    Path(path).write_text("\n".join(lines) + "\n")


def switching_points(curves, name_point):
    """The curves without their stopped points (simulate's allow_stopped), and
    those points named by name_point(curve, x), in order of x."""
    stopped = [name_point(curve, x) for curve, points in curves.items()
               for x, figures in sorted(points, key=lambda point: point[0]) if "stopped" in figures]
    switching = {curve: [point for point in points if "stopped" not in point[1]] for curve, points in curves.items()}
    return switching, stopped


def make_waveforms():
    panels, runs = [], []
    for title, corner, settings in WAVEFORM_RUNS:
        plot_config()
        (point, folder, figures), = simulate(corner, settings, f"waveforms_{corner}")
        panels.append((f"{title}: drain peak {figures['vds_peak_v']:.2f} V", folder))
        runs.append(command_text(corner, settings))
    plot_waveforms(panels, PLOTS / "waveforms.png", made_by(runs))


def make_band():
    plot_config()
    curves, lines, runs = {}, ["place,f0_ghz,pout_dbm,printed_pout_dbm"], []
    for title, corner, settings in BAND_RUNS:
        settings = {**settings, **carrier_settings(BAND_CARRIERS)}
        points = []
        for point, folder, printed in simulate(corner, settings, f"band_{title.split(',')[0].replace(' ', '_')}"):
            f0 = carrier_hz(point["f0"])
            # The bench's post step measures at 1.95 GHz whatever f0 is, so
            # the printed pout_dbm is off the carrier; measure at f0 instead.
            pout = pout_at_carrier_dbm(folder, f0)
            points.append((f0 / 1e9, {"pout_dbm": pout}))
            lines.append(f"{title.replace(',', '')},{f0 / 1e9:g},{pout:.4f},{printed['pout_dbm']}")
        curves[title] = points
        runs.append(command_text(corner, settings).replace(",".join(BAND_CARRIERS), "1.92g..1.98g"))
    Path("build/plots/band.csv").write_text("\n".join(lines) + "\n")
    plot_curves(curves, PLOTS / "band.png", "carrier (GHz)", [("pout_dbm", "Pout into 50 ohm (dBm)", POUT_MIN_DBM)],
                "Pout across the band, 0 dBm available, measured at each carrier\n" + made_by(runs))


def make_input():
    plot_config()
    levels = {dbm_to_watts_text(dbm): dbm for dbm in INPUT_DBM}
    curves, runs = {}, []
    for corner in SWEEP_CORNERS:
        settings = {"pin_avail": list(levels)}
        curves[corner] = [(levels[point["pin_avail"]], figures)
                          for point, _, figures in simulate(corner, settings, f"input_{corner}", allow_stopped=True)]
        runs.append(f"top --corner {corner}")
    write_points(RUNS.parent / "input_power.csv", "pin_avail_dbm", curves, names=("pout_dbm", "drain_eff_pct", "stopped"))
    switching, stopped = switching_points(curves, lambda corner, dbm: f"{corner} at {dbm:+d} dBm")
    note = f"; the switch does not switch at {', '.join(stopped)} (not drawn)" if stopped else ""
    plot_curves(switching, PLOTS / "input_power.png", "available input power (dBm)",
                [("pout_dbm", "Pout into 50 ohm (dBm)", POUT_MIN_DBM), ("drain_eff_pct", "drain efficiency (%)", 35)],
                f"Pout against available input power, --at pin_avail from {INPUT_DBM[0]:+d} to {INPUT_DBM[-1]:+d} dBm"
                f"{note}\n" + made_by(runs))


def make_vdrv():
    plot_config()
    curves, runs = {}, []
    for corner in SWEEP_CORNERS:
        settings = {"vdrv": list(VDRV_LEVELS)}
        curves[corner] = [(float(point["vdrv"]), figures)
                          for point, _, figures in simulate(corner, settings, f"vdrv_{corner}", allow_stopped=True)]
        runs.append(f"top --corner {corner}")
    write_points(RUNS.parent / "vdrv.csv", "vdrv", curves,
                 names=("pout_dbm", "drain_eff_pct", "pae_pct", "gate_fall_ps", "stopped"))
    switching, stopped = switching_points(curves, lambda corner, vdrv: f"{corner} at {vdrv:g} V")
    note = f"; the switch does not switch in every cycle at {', '.join(stopped)} (not drawn)" if stopped else ""
    plot_curves(switching, PLOTS / "vdrv.png", "VDRV (V), VDDA at the corner's value",
                [("pout_dbm", "Pout into 50 ohm (dBm)", POUT_MIN_DBM), ("drain_eff_pct", "drain efficiency (%)", 35),
                 ("pae_pct", "PAE (%)", None)],
                f"Pout and efficiency against the driver rail, --at vdrv={VDRV_LEVELS[0]} to {VDRV_LEVELS[-1]} V{note}\n"
                + made_by(runs))


def make_layout():
    """Every drawn block, one Magic script each in layout/."""
    blocks = sorted(path.stem for path in LAYOUTS.glob("*.tcl"))
    if not blocks:
        raise PlotError(f"{LAYOUTS}: no block scripts")
    for block in blocks:
        gds = GDS_FOLDER / f"{block}.gds"
        plot_layout(gds, PLOTS / f"{block}_layout.png",
                    f"layout/{block}.tcl by make layout ({gds}), KLayout with the kit's layer colours")


def make_model():
    for name in ("fit.csv", "compare.csv"):
        if not (MODEL / name).is_file():
            raise PlotError(f"{MODEL / name} is missing: build the model first, then run make plot-model")
    source = f"make model, then make plot-model on revision {revision()}, from {MODEL}"
    plot_model(MODEL, PLOTS / "model_vdrain.png", source)
    plot_ampm(MODEL, PLOTS / "ampm.png", source)


TARGETS = {"waveforms": make_waveforms, "band": make_band, "input": make_input, "vdrv": make_vdrv,
           "layout": make_layout, "model": make_model}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="+", choices=sorted(TARGETS))
    args = parser.parse_args(argv)
    try:
        for name in args.plots:
            TARGETS[name]()
    except (PlotError, measure.MeasureError) as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
