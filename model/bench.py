#!/usr/bin/env python3
"""Command bench `model`: the switch of pa_core in block runs, the whole stage once, and the model."""

import argparse
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model.classe import (F0, VDRAIN_RANGE, Decoupling, Gate, ModelError, Network,  # noqa: E402
                          Stage, Switch, envelope_fit, sweep)
import measure  # noqa: E402

CHANNEL_VDS = 0.05
SATURATION_VDS = 2.0
CDS_RANGE = (0.0, 5.5)
CDS_STEP = 0.1
EDGE_VDS = ["-0.6", "-0.4", "-0.2", "0", "0.1", "0.2", "0.3", "0.4", "0.6", "0.8", "1", "1.5", "2", "3", "4", "5"]
EDGE_SETTLE = 0.05
LOW_VDRAIN = 0.3
SWEEP_POINTS = 12

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

BLOCKS_DECK = """* model blocks: pa_core for the switch tables, pa_decap for the VDRAIN decoupling
.include {header}
.include {netlist}

* channel against gate voltage: DRV low, so GATE follows the swept VDRV pin.
* With VDRV below the pull-up's threshold GATE would float, so 10 Mohm holds it.
vgate vg 0 {{vdd}}
vchan dchan 0 {channel_vds}
xchan 0 gchan dchan vg 0 pa_core
rgchan gchan 0 10meg

* switch held off: DRV and VDRV at the rail
voff off 0 {{vdd}}

* drain capacitance: drain ramped from 0 to 5.5 V in 20 ns
vcap dcap 0 pwl(0 0 1n 0 21n {cds_top})
xcap off gcap dcap off 0 pa_core

* body diode: drain swept below 0 V
vdiode ddio 0 0
xdiode off gdio ddio off 0 pa_core

* gate edges with the drain held at each of several voltages, DRV edges as the taper gives them at ss_cold.
* The DC value is given, because the operating point would otherwise take 0 V
* for DRV, and at ff, -40 C it then failed to converge.
vedge esrc 0 dc {{vdd}} pulse({{vdd}} 0 2n 115p 55p 2n 40n)
redge esrc edrv 10
vedgedrain dedge 0 0
xedge edrv gedge dedge off 0 pa_core

* VDRAIN decoupling at the corner's drain supply
vdec vdec 0 dc {{vdrain}} ac 1
xdec off off vdec 0 0 pa_decap

.control
set wr_singlescale
set wr_vecnames
dc vgate 0 {gate_top} 0.02
let ichan = -i(vchan)
wrdata channel.dat ichan
alter vchan dc={saturation_vds}
dc vgate 0 {gate_top} 0.02
let isat = -i(vchan)
wrdata saturation.dat isat
dc vdiode -0.8 0 0.02
let idiode = i(vdiode)
wrdata diode.dat idiode
tran 2p 22n
let vcap = v(dcap)
let icap = -i(vcap)
wrdata transient.dat vcap icap
ac dec 20 1meg 10g
let yreal = real(-i(vdec))
let yimag = imag(-i(vdec))
wrdata decap.dat yreal yimag
* With the drain held above 0 V the channel conducts as the gate rises, so each
* edge run has the channel's DC current beside it, from the channel fixture at
* the same drain voltage. Its gate runs past the rail, because GATE overshoots
* VDRV at the falling edge and the edge fixture's own DC sweep stops at VDRV.
foreach vd {edge_vds}
alter vedgedrain dc=$vd
alter vchan dc=$vd
dc vgate 0 {gate_top} 0.002
let iedge = i(vchan)
let vedge = v(gchan)
wrdata edge_dc_$vd iedge vedge
tran 1p 6n
let iedge = i(vedgedrain)
let vedge = v(gedge)
wrdata edge_tran_$vd iedge vedge
end
.endc
.end
"""


class BenchError(Exception):
    pass


# measurements on the block runs

def channel_table(gate_v, current_a, vdd, vds=CHANNEL_VDS):
    """On-resistance at the driver rail, and the channel's conductance against it below and above."""
    if not gate_v[0] <= vdd <= gate_v[-1]:
        raise BenchError(f"gate sweep {gate_v[0]:g}-{gate_v[-1]:g} V does not reach the rail {vdd:g} V")
    on_a = float(np.interp(vdd, gate_v, current_a))
    if not on_a > 0:
        raise BenchError(f"channel current at the rail is {on_a:g} A")
    return vds / on_a, np.clip(current_a / on_a, 0, None)


def capacitance_table(time, volts, current, low=CDS_RANGE[0], high=CDS_RANGE[1], step=CDS_STEP):
    """Drain capacitance from a slow ramp: the charge taken between each pair of levels over their step."""
    levels = np.arange(low, high + step / 2, step)
    if volts.max() < high - 1e-6 or volts.min() > low + 1e-6:
        raise BenchError(f"ramp covers {volts.min():g}-{volts.max():g} V, not {low:g}-{high:g} V")
    rising = np.maximum.accumulate(volts)
    charge = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) * np.diff(time) / 2)))
    first = np.searchsorted(rising, levels - 1e-12)
    first = np.minimum(first, len(volts) - 1)
    charge_at = np.interp(levels, rising[first[0]:], charge[first[0]:])
    capacitance = np.diff(charge_at) / step
    if np.any(capacitance <= 0):
        raise BenchError("drain capacitance is at or below zero somewhere on the ramp")
    centres = (levels[1:] + levels[:-1]) / 2
    return centres, capacitance


def edge_charges(time, current, vgate, dc_vgate, dc_current):
    """Charge that the rising gate pushes out of the drain and the falling gate draws into it, and the gate swing.

    The channel's DC current at the same gate voltage, from a DC sweep with
    the drain held at the same voltage, is taken off first.
    """
    low, high = float(vgate.min()), float(vgate.max())
    swing = high - low
    if swing <= 0:
        raise BenchError("gate does not move in the edge run")
    middle = low + swing / 2
    rising, falling = measure.crossings(time, vgate, middle)
    if len(rising) != 1 or len(falling) != 1:
        raise BenchError(f"edge run has {len(rising)} rising and {len(falling)} falling gate edges, want one each")
    half = (falling[0] - rising[0]) / 2
    if half <= 0:
        raise BenchError("edge run falls before it rises")
    if not dc_vgate.max() >= high:
        raise BenchError(f"DC sweep takes the gate to {dc_vgate.max():.3g} V, "
                         f"below the edge run's {high:.3g} V")

    gate_axis, first = np.unique(dc_vgate, return_index=True)
    excess = current - np.interp(vgate, gate_axis, dc_current[first])
    charges = []
    for centre in (rising[0], falling[0]):
        t, i = measure.window(time, excess, centre - half, centre + half)
        charges.append(measure.integral(t, i))

    # What is left between the edges must be the edges' own tail, not a DC mismatch.
    t, i = measure.window(time, excess, rising[0] + half / 2, falling[0] - half / 2)
    if abs(measure.mean(t, i)) * 2 * half > EDGE_SETTLE * abs(charges[0]):
        raise BenchError(f"drain current between the edges is {1e3 * measure.mean(t, i):.3g} mA "
                         f"off its DC value")
    return charges[0], -charges[1], swing


def diode_table(volts, current):
    """Forward current of the drain-body diode, which must end at zero at 0 V."""
    try:
        volts, current = measure.forward_table(volts, current)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    volts = volts.copy()
    volts[-1] = 0.0
    return volts, current


def decoupling_fit(freq, admittance):
    """Local C, bulk C and its series R of the VDRAIN node from its admittance."""
    omega = 2 * np.pi * freq
    total = float(np.median(admittance.imag[:3] / omega[:3]))
    if not total > 0:
        raise BenchError("VDRAIN decoupling shows no capacitance at low frequency")

    def model(params):
        local, bulk, ohm = params
        return 1j * omega * local + 1 / (ohm + 1 / (1j * omega * bulk))

    def residual(params):
        error = (model(params) - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    fit = least_squares(residual, [total / 3, 2 * total / 3, 3.0],
                        bounds=([total * 1e-3, total * 1e-3, 0.01], [total, total, 1e3]), x_scale=[total, total, 1.0])
    if not fit.success or np.max(np.abs(fit.fun)) > 0.05:
        raise BenchError(f"VDRAIN decoupling does not fit one local and one damped bulk capacitor "
                         f"(worst error {np.max(np.abs(fit.fun)):.3f})")
    return Decoupling(*fit.x)


def gate_period(time, vgate, f0=F0, samples=1024):
    """The last whole carrier period of the gate waveform, on an even grid."""
    period = 1 / f0
    if time[-1] - time[0] < period:
        raise BenchError("gate record is shorter than one period")
    grid = np.linspace(time[-1] - period, time[-1], samples)
    return Gate(grid, np.interp(grid, time, vgate), period)


# the runs

def ngspice(folder, deck_name, text):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / deck_name).write_text(text)
    log = folder / (Path(deck_name).stem + ".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    problem = log_problem(status, log.read_text())
    if problem:
        raise BenchError(f"ngspice {problem} on {deck_name}, see {log}")


def log_problem(status, words):
    """What went wrong in an ngspice run, from its exit status and log, or None."""
    if status != 0 or re.search(r"^\s*error", words, re.M | re.I):
        return f"failed (exit {status})"
    if re.search(r"source stepping failed|timestep too small", words, re.I):
        return "did not converge"
    return None


def stage_deck(header, netlist):
    """The top bench, with the corner's header and cells in place of its own parameters."""
    text = (ROOT / "benches" / "top.sp").read_text()
    include = "\n".join([f".include {header}", f".include {netlist}",
                         f".include {ROOT / 'benches' / 'stage.spice'}"])
    text, found = re.subn(r"(?m)^\.include stage\.spice$", include, text)
    if found != 1:
        raise BenchError("benches/top.sp has no single '.include stage.spice' line")
    text, found = re.subn(r"(?m)^\.param vdd=\S+ vdrain=\S+\n", "", text)
    if found != 1:
        raise BenchError("benches/top.sp has no single '.param vdd=... vdrain=...' line")
    return text


def block_tables(folder, vdd):
    gate = measure.load(folder / "channel.dat", ["ichan"], scale="v-sweep")
    ron, share = channel_table(gate["v-sweep"], gate["ichan"], vdd)
    saturation = measure.load(folder / "saturation.dat", ["isat"], scale="v-sweep")
    if not np.allclose(saturation["v-sweep"], gate["v-sweep"]):
        raise BenchError("saturation and channel sweeps are on different gate voltages")
    diode = measure.load(folder / "diode.dat", ["idiode"], scale="v-sweep")
    diode_v, diode_a = diode_table(diode["v-sweep"], diode["idiode"])
    ramp = measure.load(folder / "transient.dat", ["vcap", "icap"])
    in_ramp = (ramp["time"] >= 1e-9) & (ramp["time"] <= 21.001e-9)
    cds_v, cds_f = capacitance_table(ramp["time"][in_ramp], ramp["vcap"][in_ramp], ramp["icap"][in_ramp])
    edge_v, rise_f, fall_f = edge_table(folder)
    switch = Switch(ron, gate["v-sweep"], share, np.clip(saturation["isat"], 0, None), cds_v, cds_f,
                    diode_v, diode_a, edge_v, rise_f, fall_f)
    decap = measure.load(folder / "decap.dat", ["yreal", "yimag"], scale="frequency")
    decoupling = decoupling_fit(decap["frequency"], decap["yreal"] + 1j * decap["yimag"])
    return switch, decoupling


def edge_table(folder, drain_volts=EDGE_VDS):
    """Edge charges per volt of gate swing, against the held drain voltage."""
    rise, fall = [], []
    for volts in drain_volts:
        static = measure.load(folder / f"edge_dc_{volts}", ["iedge", "vedge"], scale="v-sweep")
        run = measure.load(folder / f"edge_tran_{volts}", ["iedge", "vedge"])
        try:
            rise_c, fall_c, swing = edge_charges(run["time"], run["iedge"], run["vedge"],
                                                 static["vedge"], static["iedge"])
        except BenchError as error:
            raise BenchError(f"edge run with the drain at {volts} V: {error}") from None
        rise.append(rise_c / swing)
        fall.append(fall_c / swing)
    return np.array([float(volts) for volts in drain_volts]), np.array(rise), np.array(fall)


def save_tables(folder, switch, decoupling, gate):
    np.savez(folder / "model_tables.npz", ron_ohm=switch.ron_ohm, gate_v=switch.gate_v,
             conductance_share=switch.conductance_share, saturation_a=switch.saturation_a, cds_v=switch.cds_v, cds_f=switch.cds_f,
             diode_v=switch.diode_v, diode_a=switch.diode_a,
             edge_v=switch.edge_v, rise_f=switch.rise_f, fall_f=switch.fall_f,
             decoupling=[decoupling.local_f, decoupling.bulk_f, decoupling.bulk_ohm],
             gate_time=gate.time_s, gate_volts=gate.volts, period=gate.period_s)


def load_stage(folder):
    """The model as a run of this bench left it."""
    path = Path(folder) / "model_tables.npz"
    if not path.is_file():
        raise BenchError(f"{path}: not found")
    tables = np.load(path)
    switch = Switch(float(tables["ron_ohm"]), tables["gate_v"], tables["conductance_share"],
                    tables["saturation_a"], tables["cds_v"], tables["cds_f"], tables["diode_v"], tables["diode_a"],
                    tables["edge_v"], tables["rise_f"], tables["fall_f"])
    gate = Gate(tables["gate_time"], tables["gate_volts"], float(tables["period"]))
    return Stage(switch, gate, Network.from_spice(), Decoupling(*tables["decoupling"]))


def header_at(text, vdrain):
    """The corner's header with VDRAIN replaced."""
    text, found = re.subn(r"(?m)^\.param vdrain=\S+$", f".param vdrain={vdrain:g}", text)
    if found != 1:
        raise BenchError("corner header has no single '.param vdrain=...' line")
    return text


def stage_run(folder, header, netlist):
    """The whole stage: its figures, its output over the measuring window, and its gate record."""
    ngspice(folder, "stage.sp", stage_deck(header, netlist))
    figures = measure.measure_top(folder)
    record = measure.load(folder / "top.dat", ["out", "vgate"])
    window = measure.window(record["time"], record["out"], *measure.last_cycles(record["time"], F0))
    return figures, window, record


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def run(folder, header, netlist, vdd, vdrain):
    ngspice(folder, "blocks.sp", BLOCKS_DECK.format(header=header, netlist=netlist,
                                                   channel_vds=CHANNEL_VDS, saturation_vds=SATURATION_VDS,
                                                   cds_top=CDS_RANGE[1], gate_top=round(vdd + 0.2, 2),
                                                   vdd=vdd, edge_vds=" ".join(EDGE_VDS)))
    switch, decoupling = block_tables(folder, vdd)

    # the whole stage at the corner's VDRAIN, which also gives the model its gate
    transistors, output, record = stage_run(folder, header, netlist)
    gate = gate_period(record["time"], record["vgate"])
    save_tables(folder, switch, decoupling, gate)

    # and again at the envelope's floor
    low_folder = folder / "low"
    low_folder.mkdir(exist_ok=True)
    low_header = low_folder / "header.spice"
    low_header.write_text(header_at(Path(header).read_text(), LOW_VDRAIN))
    transistors_low, output_low, _ = stage_run(low_folder, low_header, netlist)

    stage = Stage(switch, gate, Network.from_spice(), decoupling)
    point = stage.run(vdrain)
    vdrains = np.linspace(*VDRAIN_RANGE, SWEEP_POINTS)
    points = sweep(stage, vdrains)
    low = points[0]
    for each in (point, low):
        if each.settle_db() > 0.05:
            raise BenchError(f"model not settled at VDRAIN {each.vdrain} V ({each.settle_db():.3f} dB)")

    # phases on the stage's clock
    stage_phase = measure.carrier_phase_deg(*output, F0)
    stage_phase_low = wrap_deg(measure.carrier_phase_deg(*output_low, F0) - stage_phase)
    model_phase = measure.carrier_phase_deg(*point.output_v(), F0)
    model_phase_low = wrap_deg(measure.carrier_phase_deg(*low.output_v(), F0) - model_phase)

    with open(folder / "model_sweep.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["vdrain", "pout_dbm", "eff_pct", "idrain_ma", "phase_deg"])
        for each in points:
            phase = wrap_deg(measure.carrier_phase_deg(*each.output_v(), F0) - model_phase)
            writer.writerow([round(value, 5) for value in (each.vdrain, each.pout_dbm(), each.drain_eff_pct(),
                                                           1e3 * each.idrain_a(), phase)])
    fit = envelope_fit(points)

    stage_idrain_low_ma = transistors_low["pdrain_mw"] / LOW_VDRAIN
    current_error = 100 * (1e3 * low.idrain_a() - stage_idrain_low_ma) / stage_idrain_low_ma
    difference = point.pout_dbm() - transistors["pout_dbm"]
    at_volt = [list(switch.edge_v).index(volts) for volts in (0.0, 1.0)]

    # signoff shows 30 figures on a result line, and the crossings runner reads
    # that line, so the bench prints no more than 30
    figures = {
        "pout_error_db": abs(difference),
        "pout_model_less_stage_db": difference,
        "model_pout_dbm": point.pout_dbm(),
        "stage_pout_dbm": transistors["pout_dbm"],
        "model_eff_pct": point.drain_eff_pct(),
        "stage_eff_pct": transistors["drain_eff_pct"],
        "idrain_error_pct_low": abs(current_error),
        "idrain_model_less_stage_pct_low": current_error,
        "model_idrain_low_ma": 1e3 * low.idrain_a(),
        "stage_idrain_low_ma": stage_idrain_low_ma,
        "phase_error_deg": wrap_deg(model_phase - stage_phase),
        "phase_error_low_deg": wrap_deg(model_phase_low - stage_phase_low),
        "model_phase_low_deg": model_phase_low,
        "stage_phase_low_deg": stage_phase_low,
        "ron_ohm": switch.ron_ohm,
        "isat_ma": 1e3 * float(np.interp(vdd, switch.gate_v, switch.saturation_a)),
        "cds_0v_ff": 1e15 * switch.capacitance_f(0.0),
        "cds_5v_ff": 1e15 * switch.capacitance_f(5.0),
        "edge_0v_ff": 1e15 * switch.edge_f[at_volt[0]],
        "edge_rise_1v_ff": 1e15 * switch.rise_f[at_volt[1]],
        "edge_fall_1v_ff": 1e15 * switch.fall_f[at_volt[1]],
    }
    for name in ("pout_mw", "idrain_ma"):
        coefficients, residual = fit[name]
        for order, value in enumerate(coefficients):
            figures[f"{name}_a{order}"] = value
    figures["pout_fit_residual_mw"] = fit["pout_mw"][1]
    figures["idrain_fit_residual_ma"] = fit["idrain_ma"][1]
    figures["eff_fit_error_pct"] = fit["eff_error_pct"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Switch tables, the whole stage and the model at one corner.")
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdrain = float(os.environ["SIGNOFF_VDRAIN"])
    except KeyError as missing:
        print(f"model/bench.py: error: {missing} is not set", file=sys.stderr)
        return 2
    try:
        figures = run(folder, header, netlist, vdd, vdrain)
    except (BenchError, ModelError, measure.MeasureError) as error:
        print(f"model/bench.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
