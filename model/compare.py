#!/usr/bin/env python3
"""Model against the transistors at VDRAIN 0.3, 0.8 and 1.35 V, and the parabola fit, at three corners."""

import argparse
import csv
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model.bench import load_stage  # noqa: E402
from model.classe import VDRAIN_RANGE, parabola  # noqa: E402
import crossings  # noqa: E402

CONFIG = "signoff/pintail.toml"
OUT = Path("build/model")
CORNERS = ["tt", "ss_cold", "ff_hot"]
CHECK_VDRAIN = [0.3, 0.8, 1.35]
FIT_POINTS = 12
AGREEMENT_DB = 1.0


def simulate(bench, corner, settings, folder):
    return crossings.simulate(CONFIG, bench, corner, settings, folder)[0]


def model_points(corner):
    stage = load_stage(OUT / "runs" / corner / "spec" / "model" / corner)
    grid = np.linspace(*VDRAIN_RANGE, FIT_POINTS)
    points = {vdrain: stage.run(vdrain) for vdrain in sorted({*grid, *CHECK_VDRAIN})}
    return grid, [points[vdrain] for vdrain in grid], {vdrain: points[vdrain] for vdrain in CHECK_VDRAIN}


def write_csv(path, header, rows):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(header)
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once (default 3)")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)

    # transistor runs: the model bench at each corner for its tables, the top bench at each check point
    work = [("model", corner, [], OUT / "runs" / corner) for corner in CORNERS]
    work += [("top", corner, [f"vdrain={vdrain}"], OUT / "runs" / f"{corner}_top_{vdrain}")
             for corner in CORNERS for vdrain in CHECK_VDRAIN]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(simulate, *job) for job in work]
        results = [future.result() for future in futures]
    stage_runs = {(job[1], job[2][0]): result for job, result in zip(work, results) if job[0] == "top"}
    bench_runs = {job[1]: result for job, result in zip(work, results) if job[0] == "model"}

    # the model on its own tables, one process a corner
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        modelled = dict(zip(CORNERS, pool.map(model_points, CORNERS)))

    compare_rows, fit_rows, misses = [], [], []
    for corner in CORNERS:
        grid, fine, checks = modelled[corner]
        write_csv(OUT / f"sweep_{corner}.csv", ["vdrain", "pout_dbm", "eff_pct"],
                  [[round(v, 4), round(p.pout_dbm(), 4), round(p.drain_eff_pct(), 3)] for v, p in zip(grid, fine)])
        pout_mw = [p.pout_w() * 1e3 for p in fine]
        eff = [p.drain_eff_pct() for p in fine]
        for quantity, values in (("pout_mw", pout_mw), ("eff_pct", eff)):
            a0, a1, a2 = parabola(grid, values)
            worst = max(abs(a0 + a1 * v + a2 * v * v - y) for v, y in zip(grid, values))
            fit_rows.append([corner, quantity, f"{a0:.5g}", f"{a1:.5g}", f"{a2:.5g}", f"{worst:.3g}"])
        for vdrain, point in checks.items():
            stage = stage_runs[(corner, f"vdrain={vdrain}")]
            error = point.pout_dbm() - stage["pout_dbm"]
            compare_rows.append([corner, vdrain, round(point.pout_dbm(), 3), round(point.drain_eff_pct(), 2),
                                 round(stage["pout_dbm"], 3), round(stage["drain_eff_pct"], 2), round(error, 3),
                                 round(point.drain_eff_pct() - stage["drain_eff_pct"], 2)])
            if abs(error) > AGREEMENT_DB:
                misses.append(f"{corner} at VDRAIN {vdrain} V: model {error:+.2f} dB from the transistors")

    write_csv(OUT / "compare.csv", ["corner", "vdrain", "pout_model_dbm", "eff_model_pct",
                                     "pout_stage_dbm", "eff_stage_pct", "error_db", "eff_error_pct"], compare_rows)
    write_csv(OUT / "fit.csv", ["corner", "quantity", "a0", "a1", "a2", "worst_residual"], fit_rows)

    print("# Model against the transistors\n")
    print("Written by `make model` (model/compare.py). At tt, ss_cold and ff_hot the model bench runs once "
          "at the corner's VDRAIN, which gives the model its switch, VDRAIN decoupling and gate waveform, "
          "and the top bench runs at VDRAIN 0.3, 0.8 and 1.35 V with pa_core extracted. The model then "
          f"runs at those three points, and at {FIT_POINTS} points from {VDRAIN_RANGE[0]} to {VDRAIN_RANGE[1]} V "
          "for the parabola. The errors are the model's figures less the transistors'. Drain efficiency above "
          "100% at low VDRAIN is real: the gate edges push charge into the drain, and that power is drawn "
          "from VDRV, not VDRAIN.\n")
    print("| corner | VDRAIN (V) | model Pout (dBm) | model eff. (%) | stage Pout (dBm) | stage eff. (%) | Pout error (dB) | eff. error (points) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in compare_rows:
        print("| " + " | ".join(str(value) for value in row) + " |")
    print("\nParabola fit of the model, y = a0 + a1 VDRAIN + a2 VDRAIN^2, over the fine grid:\n")
    print("| corner | quantity | a0 | a1 (per V) | a2 (per V^2) | worst residual |")
    print("|---|---|---|---|---|---|")
    for row in fit_rows:
        print("| " + " | ".join(row) + " |")
    print("\nSwitch tables from the model bench:\n")
    for corner in CORNERS:
        figures = bench_runs[corner]
        print(f"- {corner}: on-resistance {figures['ron_ohm']:.3g} ohm, drain capacitance "
              f"{figures['cds_0v_ff']:.0f} fF at 0 V and {figures['cds_5v_ff']:.0f} fF at 5 V, "
              f"gate edge charge {figures['cgd_edge_ff']:.0f} fF of the gate swing")
    print("\nMisses of the 1 dB agreement: " + ("none" if not misses else "; ".join(misses)) + ".")
    return 0


if __name__ == "__main__":
    sys.exit(main())
