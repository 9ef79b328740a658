#!/usr/bin/env python3
"""Plots of the datasheet, written into doc/plots by `make plots` and `make plot-model`."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CONFIG = "signoff/pintail.toml"
RUNS = Path("build/plots/runs")
PLOTS = Path("doc/plots")
MODEL = Path("build/model")
GDS = Path("build/layout/pa_core.gds")
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

WAVEFORM_CYCLES = 4
BAND_CARRIERS = ("1.92g", "1.93g", "1.94g", "1.95g", "1.96g", "1.97g", "1.98g")
BAND_CORNERS = ("tt", "ss_cold", "ff_hot")
POUT_MIN_DBM = 10
VDS_MAX_V = 5.5
DPI = 100
MARK = {"Software": None, "Description": "written by benches/plots.py"}


class PlotError(Exception):
    pass


# simulations

def sim_command(corner, out, carrier=None):
    command = ["signoff", "sim", "-j", "1", CONFIG, "top", "--corner", corner,
               "--samples", "0", "--out", str(out)]
    return command + (["--at", f"f0={carrier}"] if carrier else [])


def command_text(corner, carrier=None):
    """The run as a plot's title names it, without -j and --out."""
    text = f"signoff sim {CONFIG} top --corner {corner} --samples 0"
    return f"{text} --at f0={carrier}" if carrier else text


def printed_figures(text, corner, carrier=None):
    """Figures of the line that signoff sim prints for the run at the corner alone."""
    place = f"{corner} f0={carrier}" if carrier else corner
    for line in text.splitlines():
        if not line.startswith(f"top {place}: "):
            continue
        figures = {}
        for pair in line.split(": ", 1)[1].split(", "):
            key, equals, value = pair.partition("=")
            if not equals:
                raise PlotError(f"cannot read {pair!r} in {line!r}")
            figures[key] = float(value)
        return figures
    raise PlotError(f"signoff sim printed no figures for top at {place}")


def run_folder(out, corner, carrier=None):
    name = f"{corner}_f0_{carrier}" if carrier else corner
    folder = Path(out) / "spec" / "top" / name
    if not (folder / "top.dat").is_file():
        raise PlotError(f"{folder / 'top.dat'}: file not found")
    return folder


def simulate(corner, carrier=None):
    """Run the top bench once and return its run folder and printed figures."""
    out = RUNS / (f"top_{corner}_{carrier}" if carrier else f"top_{corner}")
    command = sim_command(corner, out, carrier)
    print(" ".join(command), flush=True)
    # A missed row (the stretch PAE row, say) exits 1 with every figure
    # printed, so the printed line and the waveform file decide here.
    result = subprocess.run(command, capture_output=True, text=True)
    try:
        figures = printed_figures(result.stdout, corner, carrier)
    except PlotError:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise PlotError(f"top at {corner} {carrier or ''}: no figures ({' / '.join(tail)})") from None
    return run_folder(out, corner, carrier), figures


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


def plot_waveforms(folder, path, source, cycles=WAVEFORM_CYCLES):
    record = measure.load(Path(folder) / "top.dat", ["vds", "vgate"])
    time = record["time"]
    start, stop = measure.last_cycles(time, measure.F0, cycles)
    figure, axes = plt.subplots(figsize=(7, 3.8))
    for name, label in (("vds", "drain (DRAIN - PGND)"), ("vgate", "switch gate (GATE - PGND)")):
        t, v = measure.window(time, record[name], start, stop)
        axes.plot(1e9 * t, v, label=label, linewidth=1.2)
    axes.axhline(VDS_MAX_V, color="0.5", linestyle="--", linewidth=0.8, label=f"drain limit {VDS_MAX_V} V")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"Drain and gate at tt, last {cycles} cycles at 1.95 GHz\n{source}", fontsize=9)
    axes.set_ylim(-0.3, 6.6)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper center", ncol=3)
    figure.tight_layout()
    save(figure, path)


def plot_band(results, path, source):
    """results: {corner: [(GHz, dBm), ...]}"""
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for corner, points in results.items():
        ghz, dbm = zip(*sorted(points))
        axes.plot(ghz, dbm, marker="o", markersize=4, label=corner)
    axes.axhline(POUT_MIN_DBM, color="0.5", linestyle="--", linewidth=0.8, label=f"limit {POUT_MIN_DBM} dBm")
    axes.set_xlabel("carrier (GHz)")
    axes.set_ylabel("Pout into 50 ohm (dBm)")
    axes.set_title(f"Pout across the band, 0 dBm in, measured at each carrier\n{source}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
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
    raw = Path("build/plots/pa_core_raw.png")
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
    axes.set_title(f"pa_core as drawn, {width:.2f} x {height:.2f} um\n{source}", fontsize=9)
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
    """The model's sweep, its fit and the transistor points, by corner."""
    folder = Path(folder)
    fits = read_table(folder / "fit.csv", ["corner", "quantity", "a0", "a1", "a2"], words=("corner", "quantity"))
    points = read_table(folder / "compare.csv",
                        ["corner", "vdrain", "pout_model_dbm", "eff_model_pct", "pout_stage_dbm", "eff_stage_pct"],
                        words=("corner",))
    corners = list(dict.fromkeys(row["corner"] for row in fits))
    model = {}
    for corner in corners:
        coefficients = {row["quantity"]: (row["a0"], row["a1"], row["a2"]) for row in fits if row["corner"] == corner}
        for quantity in ("pout_mw", "eff_pct"):
            if quantity not in coefficients:
                raise PlotError(f"{folder / 'fit.csv'}: no {quantity} fit at {corner}")
        stage = [row for row in points if row["corner"] == corner]
        if not stage:
            raise PlotError(f"{folder / 'compare.csv'}: no transistor points at {corner}")
        sweep = read_table(folder / f"sweep_{corner}.csv", ["vdrain", "pout_dbm", "eff_pct"])
        model[corner] = {"sweep": sweep, "fit": coefficients, "stage": stage}
    return model


def parabola(coefficients, volts):
    a0, a1, a2 = coefficients
    return a0 + a1 * volts + a2 * volts ** 2


def milliwatts(dbm):
    return 10 ** (np.asarray(dbm, dtype=float) / 10)


def plot_model(folder, path, source):
    model = read_model(folder)
    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(9, 3.9))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, (corner, data) in enumerate(model.items()):
        colour = colours[index % len(colours)]
        volts = np.array([row["vdrain"] for row in data["sweep"]])
        order = np.argsort(volts)
        volts = volts[order]
        pout = milliwatts([row["pout_dbm"] for row in data["sweep"]])[order]
        eff = np.array([row["eff_pct"] for row in data["sweep"]])[order]
        stage_volts = [row["vdrain"] for row in data["stage"]]

        power.plot(volts, pout, color=colour, label=f"{corner} model")
        power.plot(volts, parabola(data["fit"]["pout_mw"], volts), color=colour, linestyle="--",
                   linewidth=0.9, label=f"{corner} parabola")
        power.plot(stage_volts, milliwatts([row["pout_stage_dbm"] for row in data["stage"]]), "o",
                   color=colour, markersize=5, label=f"{corner} transistors")

        efficiency.plot(volts, eff, color=colour)
        efficiency.plot(volts, parabola(data["fit"]["eff_pct"], volts), color=colour, linestyle="--", linewidth=0.9)
        efficiency.plot(stage_volts, [row["eff_stage_pct"] for row in data["stage"]], "o",
                        color=colour, markersize=5)

    power.set_ylabel("Pout into 50 ohm (mW)")
    efficiency.set_ylabel("drain efficiency (%)")
    for axes in (power, efficiency):
        axes.set_xlabel("VDRAIN (V)")
        axes.grid(alpha=0.3)
    power.legend(fontsize=7)
    figure.suptitle(f"Pout and drain efficiency against VDRAIN: model (line), parabola (dashed), "
                    f"transistors (dots)\n{source}", fontsize=9)
    figure.tight_layout()
    save(figure, path)


# targets

def make_waveforms():
    folder, _ = simulate("tt")
    plot_waveforms(folder, PLOTS / "waveforms_tt.png", f"{command_text('tt')}, make plots")


def make_band():
    results = {corner: [] for corner in BAND_CORNERS}
    lines = ["corner,f0_ghz,pout_dbm,printed_pout_dbm"]
    for corner in BAND_CORNERS:
        for carrier in BAND_CARRIERS:
            folder, printed = simulate(corner, carrier)
            f0 = carrier_hz(carrier)
            # The bench's post step measures at 1.95 GHz whatever f0 is, so
            # the printed pout_dbm is off the carrier; measure at f0 instead.
            pout = pout_at_carrier_dbm(folder, f0)
            results[corner].append((f0 / 1e9, pout))
            lines.append(f"{corner},{f0 / 1e9:g},{pout:.4f},{printed['pout_dbm']}")
            print(f"  {corner} {f0 / 1e9:g} GHz: {pout:.3f} dBm (printed at 1.95 GHz: {printed['pout_dbm']})")
    Path("build/plots/band.csv").write_text("\n".join(lines) + "\n")
    source = f"{command_text('CORNER', 'F')}\nF = 1.92 to 1.98 GHz, make plots"
    plot_band(results, PLOTS / "band.png", source)


def make_layout():
    plot_layout(GDS, PLOTS / "pa_core_layout.png", f"make layout ({GDS}), KLayout with the kit's layer colours")


def make_model():
    for name in ("fit.csv", "compare.csv"):
        if not (MODEL / name).is_file():
            raise PlotError(f"{MODEL / name} is missing: build the model first, then run make plot-model")
    plot_model(MODEL, PLOTS / "model_vdrain.png", f"from {MODEL} (sweep_CORNER.csv, compare.csv, fit.csv), "
               "make plot-model")


TARGETS = {"waveforms": make_waveforms, "band": make_band, "layout": make_layout, "model": make_model}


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
