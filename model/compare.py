#!/usr/bin/env python3
"""Model against the transistors from VDRAIN 0.3 to 1.35 V, and the envelope fits, at three corners."""

import argparse
import csv
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "report"))

from model.bench import LOW_VDRAIN, load_stage, wrap_deg  # noqa: E402
from model.classe import F0, VDRAIN_RANGE, envelope_fit  # noqa: E402
import crossings  # noqa: E402
import measure  # noqa: E402

CONFIG = "signoff/pintail.toml"
LIMITS = ROOT / "signoff" / "pintail.limits.toml"
OUT = Path("build/model")
CORNERS = ["tt", "ss_cold", "ff_hot"]
CHECK_VDRAIN = [0.3, 0.5, 0.8, 1.1, 1.35]
FIT_POINTS = 23
AGREEMENT_DB = 1.0
CURRENT_AGREEMENT_PCT = 10.0


class CompareError(Exception):
    pass


def corner_vdrain(path=LIMITS):
    """Each corner's VDRAIN, from the configuration's corner table."""
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    values = {corner["name"]: float(corner["params"]["vdrain"]) for corner in corners
              if "vdrain" in corner.get("params", {})}
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise CompareError(f"{path}: no VDRAIN for corner(s) {', '.join(missing)}")
    return values


def simulate(bench, corner, settings, folder):
    """Figures of one signoff sim run, one simulation at a time.

    The top bench also runs its rows' own settings (the crossings), one after
    another; the first line printed is the plain run.
    """
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder)]
    for setting in settings:
        command += ["--at", setting]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = crossings.parse(result.stdout, bench)
    if not figures:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise CompareError(f"{bench} at {corner} {' '.join(settings)}: no figures ({' / '.join(tail)})")
    return figures


def bench_folder(corner):
    return OUT / "runs" / corner / "spec" / "model" / corner


def top_record(folder, corner, vdrain):
    path = Path(folder) / "spec" / "top" / f"{corner}_vdrain_{vdrain:g}" / "top.dat"
    if not path.is_file():
        raise CompareError(f"{path}: file not found")
    return path


def output_phase_deg(path):
    record = measure.load(path, ["out"])
    window = measure.window(record["time"], record["out"], *measure.last_cycles(record["time"], F0))
    return measure.carrier_phase_deg(*window, F0)


def model_point(job):
    corner, vdrain = job
    point = load_stage(bench_folder(corner)).run(vdrain)
    if point.settle_db() > 0.05:
        raise CompareError(f"model not settled at {corner}, VDRAIN {vdrain} V ({point.settle_db():.3f} dB)")
    return {"vdrain": vdrain, "pout_w": point.pout_w(), "idrain_a": point.idrain_a(),
            "pout_dbm": point.pout_dbm(), "eff_pct": point.drain_eff_pct(),
            "phase_deg": measure.carrier_phase_deg(*point.output_v(), F0)}


class Point:
    """A model point as envelope_fit reads it."""

    def __init__(self, values):
        self.vdrain = values["vdrain"]
        self.values = values

    def pout_w(self):
        return self.values["pout_w"]

    def idrain_a(self):
        return self.values["idrain_a"]

    def drain_eff_pct(self):
        return self.values["eff_pct"]


def write_csv(path, header, rows):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(header)
        writer.writerows(rows)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(value) for value in row) + " |" for row in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once (default 2)")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    nominal = corner_vdrain()

    # transistor runs: the model bench at each corner for its tables, the top bench at each check point
    work = [("model", corner, [], OUT / "runs" / corner) for corner in CORNERS]
    work += [("top", corner, [f"vdrain={vdrain}"], OUT / "runs" / f"{corner}_top_{vdrain}")
             for corner in CORNERS for vdrain in CHECK_VDRAIN]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(simulate, *job) for job in work]
        results = [future.result() for future in futures]
    bench_runs = {job[1]: result for job, result in zip(work, results) if job[0] == "model"}
    stage_runs = {(job[1], float(job[2][0].split("=")[1])): (result, job[3])
                  for job, result in zip(work, results) if job[0] == "top"}

    # the model on its own tables, one process a point
    grid = np.linspace(*VDRAIN_RANGE, FIT_POINTS)
    jobs = sorted({(corner, float(vdrain)) for corner in CORNERS
                   for vdrain in (*grid, *CHECK_VDRAIN, nominal[corner])})
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        modelled = dict(zip(jobs, pool.map(model_point, jobs)))

    compare_rows, fit_rows, eff_rows, misses = [], [], [], []
    for corner in CORNERS:
        model_reference = modelled[(corner, nominal[corner])]["phase_deg"]
        stage_reference = output_phase_deg(bench_folder(corner) / "top.dat")

        fine = [modelled[(corner, float(vdrain))] for vdrain in grid]
        write_csv(OUT / f"sweep_{corner}.csv", ["vdrain", "pout_dbm", "eff_pct", "idrain_ma", "phase_deg"],
                  [[round(p["vdrain"], 4), round(p["pout_dbm"], 4), round(p["eff_pct"], 3),
                    round(1e3 * p["idrain_a"], 4), round(wrap_deg(p["phase_deg"] - model_reference), 3)]
                   for p in fine])
        fit = envelope_fit([Point(p) for p in fine])
        for quantity in ("pout_mw", "idrain_ma"):
            (a0, a1, a2), worst = fit[quantity]
            fit_rows.append([corner, quantity, f"{a0:.5g}", f"{a1:.5g}", f"{a2:.5g}", f"{worst:.3g}"])
        eff_rows.append([corner, f"{fit['eff_error_pct']:.3g}"])

        for vdrain in CHECK_VDRAIN:
            point = modelled[(corner, vdrain)]
            figures, folder = stage_runs[(corner, vdrain)]
            stage_idrain_ma = figures["pdrain_mw"] / vdrain
            model_idrain_ma = 1e3 * point["idrain_a"]
            error_db = point["pout_dbm"] - figures["pout_dbm"]
            current_error = 100 * (model_idrain_ma - stage_idrain_ma) / stage_idrain_ma
            model_phase = wrap_deg(point["phase_deg"] - model_reference)
            stage_phase = wrap_deg(output_phase_deg(top_record(folder, corner, vdrain)) - stage_reference)
            compare_rows.append([corner, vdrain, round(point["pout_dbm"], 3), round(point["eff_pct"], 2),
                                 round(figures["pout_dbm"], 3), round(figures["drain_eff_pct"], 2),
                                 round(error_db, 3), round(point["eff_pct"] - figures["drain_eff_pct"], 2),
                                 round(model_idrain_ma, 3), round(stage_idrain_ma, 3), round(current_error, 2),
                                 round(model_phase, 2), round(stage_phase, 2),
                                 round(wrap_deg(model_phase - stage_phase), 2)])
            if abs(error_db) > AGREEMENT_DB:
                misses.append(f"Pout at {corner}, VDRAIN {vdrain} V: model {error_db:+.2f} dB from the transistors "
                              f"(at most {AGREEMENT_DB:g} dB)")
            if vdrain == LOW_VDRAIN and abs(current_error) > CURRENT_AGREEMENT_PCT:
                misses.append(f"VDRAIN current at {corner}, VDRAIN {vdrain} V: model {current_error:+.1f}% "
                              f"from the transistors (at most {CURRENT_AGREEMENT_PCT:g}%)")

    compare_header = ["corner", "vdrain", "pout_model_dbm", "eff_model_pct", "pout_stage_dbm", "eff_stage_pct",
                      "error_db", "eff_error_pct", "idrain_model_ma", "idrain_stage_ma", "idrain_error_pct",
                      "phase_model_deg", "phase_stage_deg", "phase_error_deg"]
    write_csv(OUT / "compare.csv", compare_header, compare_rows)
    write_csv(OUT / "fit.csv", ["corner", "quantity", "a0", "a1", "a2", "worst_residual"], fit_rows)

    print("# Model against the transistors\n")
    print("Written by `make model` (model/compare.py). At tt, ss_cold and ff_hot the model bench runs once at the "
          "corner's VDRAIN, which gives the model its switch, VDRAIN decoupling and gate waveform, and the top "
          f"bench runs at VDRAIN {', '.join(f'{v:g}' for v in CHECK_VDRAIN)} V with pa_core extracted. The model "
          f"then runs at those points, and at {FIT_POINTS} points from {VDRAIN_RANGE[0]} to {VDRAIN_RANGE[1]} V "
          "for the fits. The errors are the model's figures less the transistors'. The phase is that of the "
          "output's 1.95 GHz component over the last 10 cycles, relative to its phase at the corner's VDRAIN "
          f"({', '.join(f'{corner} {nominal[corner]:g} V' for corner in CORNERS)}), positive when the output "
          "leads. Drain efficiency above 100% at low VDRAIN is real, because the gate edges push charge into the "
          "drain and that power is drawn from VDRV, not VDRAIN.\n")
    print(table(["corner", "VDRAIN (V)", "model Pout (dBm)", "model eff. (%)", "stage Pout (dBm)",
                 "stage eff. (%)", "Pout error (dB)", "eff. error (points)"],
                [row[:8] for row in compare_rows]))
    print("\nVDRAIN current and output phase at the same points:\n")
    print(table(["corner", "VDRAIN (V)", "model current (mA)", "stage current (mA)", "current error (%)",
                 "model phase (deg)", "stage phase (deg)", "phase error (deg)"],
                [row[:2] + row[8:] for row in compare_rows]))
    print("\nParabola fits of the model, y = a0 + a1 VDRAIN + a2 VDRAIN^2, over the fine grid. Pout is in mW and "
          "the VDRAIN current in mA. The efficiency is not fitted but taken as Pout / (VDRAIN I) from the two "
          "parabolas.\n")
    print(table(["corner", "quantity", "a0", "a1 (per V)", "a2 (per V^2)", "worst residual"], fit_rows))
    print("\nWorst error of that efficiency against the model's own, over the fine grid:\n")
    print(table(["corner", "efficiency error (points)"], eff_rows))
    print("\nSwitch tables from the model bench (edge charges per volt of gate swing, drain held at 0 V and 1 V):\n")
    for corner in CORNERS:
        figures = bench_runs[corner]
        print(f"- {corner}: on-resistance {figures['ron_ohm']:.3g} ohm, drain capacitance "
              f"{figures['cds_0v_ff']:.0f} fF at 0 V and {figures['cds_5v_ff']:.0f} fF at 5 V, "
              f"either edge {figures['edge_0v_ff']:.0f} fF at 0 V, and at 1 V the rising edge "
              f"{figures['edge_rise_1v_ff']:.0f} fF and the falling edge {figures['edge_fall_1v_ff']:.0f} fF")
    print("\nMisses of the 1 dB Pout agreement and of the 10% VDRAIN current agreement at 0.3 V:\n")
    print("\n".join(f"- {miss}" for miss in misses) if misses else "- none")
    return 0


if __name__ == "__main__":
    sys.exit(main())
