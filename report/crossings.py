#!/usr/bin/env python3
"""Run every bench once at the crossings of the corner ranges and print one table."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/pintail.toml"
OUT = Path("build/crossings")

# ff with res and cap high is no corner of the configuration, so it gets one here
EXTRA_CORNER = """
[[corner]]
name = "ff_hot_rc_high"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"
params = {vdrain = 1.42}
"""

# name, corner, --at settings, words for the table
CROSSINGS = [
    ("slow_cold", "ss_cold", [], "ss, -40 C, 1.62 V, VDRAIN 1.28 V, R and C high"),
    ("fast_hot_low", "ff_hot", ["vdd=1.62", "vdrain=1.28"], "ff, 85 C, 1.62 V, VDRAIN 1.28 V, R and C low"),
    ("slow_hot", "ss_cold", ["temp=85"], "ss, 85 C, 1.62 V, VDRAIN 1.28 V, R and C high"),
    ("fast_cold", "ff_hot", ["temp=-40"], "ff, -40 C, 1.98 V, VDRAIN 1.42 V, R and C low"),
    ("slow_rc_low", "ss_cold_rc_low", [], "ss, -40 C, 1.62 V, VDRAIN 1.28 V, R and C low"),
    ("fast_rc_high", "ff_hot_rc_high", [], "ff, 85 C, 1.98 V, VDRAIN 1.42 V, R and C high"),
]

# Every load-pull row fixes -40 C and sweeps the phase, so at a crossing the bench is
# given the crossing's own temperature back and runs into 25 ohm (2:1 at 180 degrees).
CROSSING_TEMPS = {"slow_cold": -40, "fast_hot_low": 85, "slow_hot": 85, "fast_cold": -40,
                  "slow_rc_low": -40, "fast_rc_high": 85}
LOADPULL_SETTINGS = ["load_phase=180"]
# benches that hold VDRAIN at a level of their own, so a crossing's VDRAIN does not apply
OWN_VDRAIN = {"enable_toggle"}
# the stop phase that gives the highest drain peak at ss_cold
CARRIER_STOP_SETTINGS = ["stop_phase=90"]

# bench, figure, words, limit
FIGURES = [
    ("top", "pout_dbm", "Pout (dBm)", "at least 10"),
    ("top", "drain_eff_pct", "drain efficiency (%)", "at least 35"),
    ("top", "gate_fall_ps", "switch gate fall (ps)", "at most 60"),
    ("top", "vds_peak_v", "drain peak, whole run (V)", "at most 5.5"),
    ("top", "vds_turn_on_v", "drain at turn-on (V)", "printed"),
    ("top", "duty_pct", "gate duty, whole stage (%)", "printed"),
    ("top", "pdc_mw", "DC power (mW)", "at most 65 at tt"),
    ("top", "pae_pct", "PAE (%)", "stretch, at least 30"),
    ("top", "gate_excursion_v", "gate beyond the on-chip rails, whole run (V)", "at most 0.1 at ff, -40 C"),
    ("top", "final_vds_peak_v", "final inverter's VDS peak (V)", "printed"),
    ("top", "final_vgs_peak_v", "final inverter's VGS peak (V)", "printed"),
    ("top", "h2_dbc", "H2 at the port (dBc)", "printed"),
    ("top", "h3_dbc", "H3 at the port (dBc)", "printed"),
    ("input_range", "pout_low_dbm", "Pout with 0.5 mW available (dBm)", "at least 10"),
    ("input_range", "input_drop_db", "Pout from 1 mW to 0.5 mW available (dB)", "at most 0.3"),
    ("band", "flatness_db", "flatness 1.92-1.98 GHz (dB)", "at most 1"),
    ("driver", "duty_pct", "gate duty, driver bench (%)", "40 to 60"),
    ("idle", "idle_current_ma", "idle VDRAIN current (mA)", "at most 1"),
    ("idle", "idle_vds_peak_v", "idle drain peak (V)", "at most 5.5"),
    ("idle", "vdda_fall_vds_peak_v", "drain peak, 5 ns VDDA fall (V)", "at most 5.5"),
    ("idle", "vdda_fall_current_peak_ma", "VDRAIN current, 5 ns VDDA fall (mA)", "at most 1"),
    ("idle", "idle_idrv_ma", "VDRV current at rest (mA)", "printed"),
    ("idle", "idle_idda_ma", "VDDA current at rest (mA)", "printed"),
    ("vdda_fall", "vds_peak_v", "drain peak, 10 ns VDDA fall with the carrier on (V)", "at most 5.5"),
    ("vdda_fall", "vdrain_current_after_ma", "VDRAIN current after that fall (mA)", "at most 1"),
    ("bias", "phase_margin_deg", "bias phase margin (deg)", "at least 60"),
    ("bias", "startup_ns", "bias start-up (ns)", "at most 500"),
    ("supply", "vdrain_z_ohm", "VDRAIN node at f0 (ohm)", "at most 10"),
    ("loadpull", "vds_peak_v", "drain peak into 25 ohm, 2:1 at 180 degrees (V)", "printed"),
    ("loadpull", "pload_dbm", "power into 25 ohm (dBm)", "printed"),
    ("input_match", "s11_worst_db", "worst S11 over 1.92-1.98 GHz (dB)", "printed"),
    ("offset", "offset_mv", "bias offset (mV)", "at least 15"),
    ("model", "pout_error_db", "model against transistors (dB)", "at most 1"),
    ("enable_off", "idrain_off_ua", "VDRAIN current, EN low (uA)", "at most 10"),
    ("enable_off", "idrv_off_ua", "VDRV current, EN low (uA)", "at most 10"),
    ("enable_off", "idda_off_ua", "VDDA current, EN low (uA)", "at most 10"),
    ("enable_off", "pout_off_dbm", "Pout with EN low, 2 mW available (dBm)", "at most -40"),
    ("enable_ready", "ready_ns", "ready time after EN rises (ns)", "at most 1000"),
    ("enable_ready", "pout_gap_db", "Pout, enabled against enabled throughout (dB)", "at most 0.1"),
    ("enable_ready", "vds_peak_v", "drain peak, enable then 10 ns VDDA fall (V)", "at most 5.5"),
    ("enable_ready", "vdrain_current_after_ma", "VDRAIN current after that fall (mA)", "at most 1"),
    ("enable_toggle", "vds_peak_v", "drain peak, EN toggled at VDRAIN 0.3 V (V)", "at most 5.5"),
    ("enable_toggle", "vdrain_current_off_ma", "VDRAIN current 50 ns after EN falls (mA)", "at most 1"),
    ("enable_toggle", "gate_excursion_v", "gate beyond its rails over the toggle (V)", "at most 0.1 at ff"),
    ("carrier_stop", "vds_peak_v", "drain peak, carrier stopped at 90 degrees (V)", "at most 5.5, pending"),
]

FIGURE_LINE = re.compile(r"^(\w+) (\S+)(?: [^:]*)?: (.*)$")


def config_file():
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "crossings.toml"
    path.write_text(f'include = "{CONFIG}"\n{EXTRA_CORNER}')
    return path


def run(config, bench, crossing):
    name, corner, settings, _ = crossing
    if bench == "loadpull":
        settings = bench_settings(settings, CROSSING_TEMPS[name])
    if bench == "carrier_stop":
        settings = settings + CARRIER_STOP_SETTINGS
    if bench in OWN_VDRAIN:
        settings = [setting for setting in settings if not setting.startswith("vdrain=")]
    return simulate(config, bench, corner, settings, OUT / f"{name}.{bench}", name)


def bench_settings(settings, temp):
    """The load-pull settings at a crossing: its own, its temperature unless it sets one, and the phase."""
    if not any(setting.startswith("temp=") for setting in settings):
        settings = [*settings, f"temp={temp}"]
    return [*settings, *LOADPULL_SETTINGS]


def simulate(config, bench, corner, settings, folder, name=None):
    """Figures of one signoff sim run without mismatch samples, and its line on the views used."""
    name = name or " ".join([corner, *settings])
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0",
               "--out", str(folder)]
    for setting in settings:
        command += ["--at", setting]
    result = subprocess.run(command, capture_output=True, text=True)
    views = next((line for line in result.stdout.splitlines() if line.startswith("Not a sign-off")), "")
    # a missed row exits 1 and still prints its figures, so only a missing line fails here
    try:
        figures = parse(result.stdout, bench)
    except ValueError as error:
        raise RuntimeError(f"{bench} at {name}: unreadable figures ({error})") from None
    if not figures:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise RuntimeError(f"{bench} at {name}: no figures ({' / '.join(tail)})")
    return figures, views


def parse(text, bench):
    """Figures of the first result line of bench, as a dict of floats."""
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) != bench or "mismatch" in line.split(":")[0]:
            continue
        figures = {}
        for pair in match.group(3).split(", "):
            key, _, value = pair.partition("=")
            figures[key.strip()] = float(value)
        return figures
    return {}


def schematic_cells(line):
    """Cells that a 'Not a sign-off. Schematic of a, b; runs in ...' line names."""
    words = line.split(";")[0].removeprefix("Not a sign-off.").strip()
    if not words.startswith("Schematic of "):
        return set()
    return {cell.strip() for cell in words.removeprefix("Schematic of ").split(",")}


def table(results):
    names = [crossing[0] for crossing in CROSSINGS]
    lines = ["| figure | limit | " + " | ".join(names) + " |",
             "|---|---|" + "---|" * len(names)]
    for bench, figure, words, limit in FIGURES:
        cells = []
        for name in names:
            value = results.get((bench, name), {}).get(figure)
            cells.append("not printed" if value is None else f"{value:.4g}")
        lines.append(f"| {words} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once (default 3)")
    parser.add_argument("--bench", action="append", help="only these benches")
    args = parser.parse_args(argv)

    benches = args.bench or sorted({bench for bench, *_ in FIGURES})
    config = config_file()
    work = [(bench, crossing) for bench in benches for crossing in CROSSINGS]
    results, views, failures = {}, set(), []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run, config, bench, crossing): (bench, crossing[0])
                   for bench, crossing in work}
        for future, key in futures.items():
            try:
                results[key], seen = future.result()
                views.update(schematic_cells(seen))
            except RuntimeError as error:
                failures.append(str(error))

    print("# Crossings of the corner ranges\n")
    print("Written by `make crossings` (report/crossings.py), which runs each bench once at each "
          "crossing with `signoff sim` and no mismatch samples. Cells simulated from their "
          "schematics: " + ", ".join(sorted(views)) + ". The other cells are simulated from "
          "their extraction.\n")
    print("| crossing | conditions |\n|---|---|")
    for name, _, _, words in CROSSINGS:
        print(f"| {name} | {words} |")
    print()
    print(table(results))
    for failure in failures:
        print(f"\nfailed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
