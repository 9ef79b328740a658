"""Class-E stage model: output power, VDRAIN current and output phase against VDRAIN."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp, trapezoid

F0 = 1.95e9
LOAD_OHM = 50.0
Q_INDUCTOR = 30.0
Q_CAPACITOR = 100.0
VDRAIN_RANGE = (0.3, 1.42)
MAX_EVALUATIONS = 2_000_000

ROOT = Path(__file__).resolve().parent.parent
NETWORK_FILE = ROOT / "netlist" / "network.spice"


class ModelError(Exception):
    pass


# switch, from block simulations of pa_core

@dataclass
class Switch:
    """The switch as a gate-controlled channel with its drain capacitance and body diode.

    At a small drain voltage the channel conducts v / ron_ohm at full gate
    drive and the share conductance_share(vg) of that below it. Its current
    bends over to saturation_a(vg) as the drain voltage rises.

    A rising gate pushes rise_f(v) per volt into the drain and a falling gate
    draws fall_f(v) per volt out of it, both taken with the drain held at v.
    Their mean edge_f(v) is the channel's share of the drain charge, so both
    edges move edge_f(v) dvg and the drain sees -vg d(edge_f)/dv as more
    capacitance while the gate is up. The drain charge is then a function of
    vg and v alone, as in the transistor. What is left of each table is the
    channel current lagging the gate, which scales with the current that the
    held drain keeps flowing, and is left out (doc/model.md).
    """
    ron_ohm: float
    gate_v: np.ndarray
    conductance_share: np.ndarray
    saturation_a: np.ndarray
    cds_v: np.ndarray
    cds_f: np.ndarray
    diode_v: np.ndarray
    diode_a: np.ndarray
    edge_v: np.ndarray
    rise_f: np.ndarray
    fall_f: np.ndarray
    edge_f: np.ndarray = field(init=False)
    channel_slope: np.ndarray = field(init=False)

    def __post_init__(self):
        for name in ("gate_v", "cds_v", "diode_v", "edge_v"):
            axis = getattr(self, name)
            if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise ModelError(f"switch table {name} must rise and hold two points or more")
        if not self.ron_ohm > 0:
            raise ModelError(f"on-resistance {self.ron_ohm} ohm is not positive")
        if len(self.saturation_a) != len(self.gate_v):
            raise ModelError("saturation table must be on the gate table's voltages")
        if self.diode_v[-1] != 0 or self.diode_a[-1] != 0:
            raise ModelError("diode table must end at 0 A at 0 V")
        if np.any(self.cds_f <= 0):
            raise ModelError("drain capacitance table has a value at or below zero")
        if not len(self.rise_f) == len(self.fall_f) == len(self.edge_v):
            raise ModelError("edge charge tables must be on the edge table's drain voltages")
        if np.any(self.rise_f < 0) or np.any(self.fall_f < 0):
            raise ModelError("edge charge table has a value below zero")

        # The slope is that of the interpolated table, one a segment, so that the
        # charge that the edges move is returned exactly while the gate is up.
        self.edge_f = (self.rise_f + self.fall_f) / 2
        self.channel_slope = np.diff(self.edge_f) / np.diff(self.edge_v)
        if np.min(self.cds_f) - self.gate_v[-1] * max(np.max(self.channel_slope), 0) <= 0:
            raise ModelError("edge charge tables make the drain capacitance negative")

    def channel_a(self, vgate, vdrain):
        # Below 0 V the drain acts as the source, so the gate's drive is taken from it.
        if vdrain < 0:
            return -self.channel_a(vgate - vdrain, -vdrain)
        conductance = np.interp(vgate, self.gate_v, self.conductance_share, left=0.0) / self.ron_ohm
        limit = np.interp(vgate, self.gate_v, self.saturation_a, left=0.0)
        if limit <= 1e-9:
            return conductance * vdrain
        return limit * np.tanh(conductance * vdrain / limit)

    def diode_current_a(self, vdrain):
        # forward current into the drain below 0 V, zero above
        if vdrain >= self.diode_v[-1]:
            return 0.0
        if vdrain < self.diode_v[0]:
            slope = (self.diode_a[1] - self.diode_a[0]) / (self.diode_v[1] - self.diode_v[0])
            return self.diode_a[0] + slope * (vdrain - self.diode_v[0])
        return float(np.interp(vdrain, self.diode_v, self.diode_a))

    def edge_current_a(self, vdrain, dvgate):
        return float(np.interp(vdrain, self.edge_v, self.edge_f)) * dvgate

    def capacitance_f(self, vdrain, vgate=0.0):
        off = float(np.interp(vdrain, self.cds_v, self.cds_f))
        segment = int(np.searchsorted(self.edge_v, vdrain)) - 1
        if 0 <= segment < len(self.channel_slope):
            return off - vgate * self.channel_slope[segment]
        return off


# gate waveform, one carrier period

@dataclass
class Gate:
    """One period of the gate, repeated.

    The table keeps the stage's own times, so the model runs on the stage's
    clock, one period apart, and its output phase compares with the stage's.
    """
    time_s: np.ndarray
    volts: np.ndarray
    period_s: float = 1 / F0
    slope: np.ndarray = field(init=False)

    def __post_init__(self):
        if len(self.time_s) < 16:
            raise ModelError("gate waveform needs at least 16 samples over its period")
        if abs(self.time_s[-1] - self.time_s[0] - self.period_s) > 1e-3 * self.period_s:
            raise ModelError("gate waveform must span exactly one period")
        self.slope = np.gradient(self.volts, self.time_s)

    def at(self, time):
        phase = self.time_s[0] + np.mod(time - self.time_s[0], self.period_s)
        return (float(np.interp(phase, self.time_s, self.volts)),
                float(np.interp(phase, self.time_s, self.slope)))

    @classmethod
    def square(cls, high_v, duty=0.5, edge_s=20e-12, period_s=1 / F0, samples=2000):
        """Trapezoidal gate, high first, with linear edges of edge_s."""
        time = np.linspace(0, period_s, samples)
        on = duty * period_s
        rise = np.clip(time / edge_s, 0, 1)
        fall = np.clip((time - on) / edge_s, 0, 1)
        return cls(time, high_v * (rise - fall), period_s)


# network, package and VDRAIN decoupling

@dataclass
class Network:
    lfeed_h: float
    l0_h: float
    c0_f: float
    lm_h: float
    cm_f: float
    q_inductor: float = Q_INDUCTOR
    q_capacitor: float = Q_CAPACITOR
    f0: float = F0

    def inductor_ohm(self, henry):
        return 2 * np.pi * self.f0 * henry / self.q_inductor

    def capacitor_ohm(self, farad):
        return 1 / (2 * np.pi * self.f0 * farad * self.q_capacitor)

    @classmethod
    def from_spice(cls, path=NETWORK_FILE):
        """The element values that are the defaults of the network subcircuit."""
        text = Path(path).read_text()
        header = re.search(r"^\.subckt\s+network\b(.*)$", text, re.M | re.I)
        if not header:
            raise ModelError(f"{path}: no .subckt network line")
        values = dict(re.findall(r"(\w+)=(\S+)", header.group(1)))
        try:
            return cls(*(spice_number(values[name]) for name in ("lfeed", "l0", "c0", "lm", "cm")))
        except KeyError as missing:
            raise ModelError(f"{path}: network has no default for {missing}") from None


@dataclass
class Package:
    """Bond wires and pads; PGND is eight coupled wires taken as one inductance."""
    wire_h: float = 1e-9
    wire_ohm: float = 0.05
    pad_f: float = 170e-15
    ground_wires: int = 8
    k_neighbour: float = 0.3
    k_beyond: float = 0.2

    def ground_h(self):
        # equal currents in n parallel wires: (sum of every self and mutual term) / n^2
        n = self.ground_wires
        neighbours = n - 1
        beyond = n * (n - 1) // 2 - neighbours
        mutual = 2 * self.wire_h * (self.k_neighbour * neighbours + self.k_beyond * beyond)
        return (n * self.wire_h + mutual) / n ** 2

    def ground_ohm(self):
        return self.wire_ohm / self.ground_wires


@dataclass
class Decoupling:
    """VDRAIN on chip: local MIM, and bulk MIM behind its damping resistor."""
    local_f: float
    bulk_f: float
    bulk_ohm: float


# the stage

STATE = ["v_drain", "i_feed", "i_l0", "v_c0", "v_cm", "i_lm", "v_out", "i_out",
         "v_supply", "v_bulk", "i_supply"]


@dataclass
class Stage:
    switch: Switch
    gate: Gate
    network: Network
    decoupling: Decoupling
    package: Package = field(default_factory=Package)
    load_ohm: float = LOAD_OHM

    def derivatives(self, time, x, vdrain):
        (v_drain, i_feed, i_l0, v_c0, v_cm, i_lm, v_out, i_out,
         v_supply, v_bulk, i_supply) = x
        net, pkg, dec = self.network, self.package, self.decoupling
        vgate, dvgate = self.gate.at(time)

        # drain node: C(vg, v) dv/dt = feed - resonator - channel + diode + gate edge charge
        i_channel = self.switch.channel_a(vgate, v_drain)
        i_diode = self.switch.diode_current_a(v_drain)
        i_edge = self.switch.edge_current_a(v_drain, dvgate)
        dv_drain = (i_feed - i_l0 - i_channel + i_diode + i_edge) / self.switch.capacitance_f(v_drain, vgate)

        # DC feed from the on-chip supply
        di_feed = (v_supply - v_drain - net.inductor_ohm(net.lfeed_h) * i_feed) / net.lfeed_h

        # series resonator into the match node
        i_cm = i_l0 - i_lm
        v_mid = v_cm + net.capacitor_ohm(net.cm_f) * i_cm
        r_series = net.inductor_ohm(net.l0_h) + net.capacitor_ohm(net.c0_f)
        di_l0 = (v_drain - v_c0 - v_mid - r_series * i_l0) / net.l0_h
        dv_c0 = i_l0 / net.c0_f
        dv_cm = i_cm / net.cm_f

        # match inductor into the output pad
        di_lm = (v_mid - v_out - net.inductor_ohm(net.lm_h) * i_lm) / net.lm_h
        dv_out = (i_lm - i_out) / pkg.pad_f

        # on-chip VDRAIN and its bulk decoupling
        i_bulk = (v_supply - v_bulk) / dec.bulk_ohm
        dv_supply = (i_supply - i_feed - i_bulk) / (pkg.pad_f + dec.local_f)
        dv_bulk = i_bulk / dec.bulk_f

        # The VDRAIN and output wires return through the shared ground wires,
        # so their two loop equations are coupled by the ground inductance.
        lw, lg = pkg.wire_h, pkg.ground_h()
        rw, rg = pkg.wire_ohm, pkg.ground_ohm()
        i_ground = i_out - i_supply
        drive_supply = vdrain - v_supply - rw * i_supply + rg * i_ground
        drive_out = v_out - (rw + self.load_ohm) * i_out - rg * i_ground
        determinant = (lw + lg) ** 2 - lg ** 2
        di_supply = ((lw + lg) * drive_supply + lg * drive_out) / determinant
        di_out = (lg * drive_supply + (lw + lg) * drive_out) / determinant

        return [dv_drain, di_feed, di_l0, dv_c0, dv_cm, di_lm, dv_out, di_out,
                dv_supply, dv_bulk, di_supply]

    def run(self, vdrain, cycles=40, window=10, points_per_cycle=400):
        """Settle from the DC state for `cycles` periods, then measure the last `window`."""
        if window >= cycles:
            raise ModelError("the measuring window must be shorter than the run")
        period = self.gate.period_s
        start = np.zeros(len(STATE))
        for name in ("v_drain", "v_c0", "v_supply", "v_bulk"):
            start[STATE.index(name)] = vdrain

        stop = cycles * period
        times = np.linspace(0, stop, cycles * points_per_cycle + 1)
        evaluations = 0

        # A table that bends the drain current sharply can make the solver
        # crawl, so the run is bounded by its count of evaluations.
        def bounded(time, x, vdrain):
            nonlocal evaluations
            evaluations += 1
            if evaluations > MAX_EVALUATIONS:
                raise ModelError(f"integration stalled at {time * 1e9:.4f} ns, VDRAIN {vdrain} V, "
                                 f"after {MAX_EVALUATIONS} evaluations")
            return self.derivatives(time, x, vdrain)

        result = solve_ivp(bounded, (0, stop), start, method="LSODA",
                           t_eval=times, args=(vdrain,), rtol=1e-6, atol=1e-9,
                           max_step=period / 100)
        if not result.success:
            raise ModelError(f"integration failed at VDRAIN {vdrain} V: {result.message}")
        return Operating(vdrain, result.t, result.y, period, window, self.load_ohm)


@dataclass
class Operating:
    vdrain: float
    time: np.ndarray
    states: np.ndarray
    period_s: float
    window: int
    load_ohm: float

    def trace(self, name):
        return self.states[STATE.index(name)]

    def span(self, skip=0):
        stop = self.time[-1] - skip * self.period_s
        return (self.time > stop - self.window * self.period_s - 1e-18) & (self.time <= stop + 1e-18)

    def pout_w(self, skip=0):
        inside = self.span(skip)
        t = self.time[inside]
        v = self.load_ohm * self.trace("i_out")[inside]
        phase = 2 * np.pi * t / self.period_s
        a = 2 * trapezoid(v * np.cos(phase), t) / (t[-1] - t[0])
        b = 2 * trapezoid(v * np.sin(phase), t) / (t[-1] - t[0])
        return (a ** 2 + b ** 2) / (2 * self.load_ohm)

    def idrain_a(self):
        """Mean current drawn from the VDRAIN pin."""
        inside = self.span()
        t = self.time[inside]
        return trapezoid(self.trace("i_supply")[inside], t) / (t[-1] - t[0])

    def pdrain_w(self):
        return self.vdrain * self.idrain_a()

    def output_v(self):
        """Load voltage over the measuring window."""
        inside = self.span()
        return self.time[inside], self.load_ohm * self.trace("i_out")[inside]

    def pout_dbm(self):
        return 10 * np.log10(self.pout_w() / 1e-3)

    def drain_eff_pct(self):
        return 100 * self.pout_w() / self.pdrain_w()

    def settle_db(self):
        """Change of Pout from the window before the last one."""
        return abs(10 * np.log10(self.pout_w() / self.pout_w(skip=self.window)))

    def vds_peak_v(self):
        return float(np.max(self.trace("v_drain")[self.span()]))


# envelope fit

def sweep(stage, vdrains):
    return [stage.run(vdrain) for vdrain in vdrains]


def parabola(vdrain, values):
    """Coefficients a0, a1, a2 of values = a0 + a1 v + a2 v^2, least squares."""
    if len(vdrain) < 3:
        raise ModelError("a parabola needs three VDRAIN points or more")
    a2, a1, a0 = np.polyfit(vdrain, values, 2)
    return a0, a1, a2


def parabola_at(coefficients, vdrain):
    a0, a1, a2 = coefficients
    return a0 + a1 * np.asarray(vdrain) + a2 * np.asarray(vdrain) ** 2


def envelope_fit(points):
    """Parabolas of Pout (mW) and VDRAIN current (mA) over the points, and how far each is off.

    The efficiency is not fitted. It is Pout / (VDRAIN I) of the two
    parabolas, and its error is taken against the model's own efficiency at
    each point, in percentage points.
    """
    vdrain = np.array([point.vdrain for point in points])
    pout_mw = np.array([1e3 * point.pout_w() for point in points])
    idrain_ma = np.array([1e3 * point.idrain_a() for point in points])
    eff_pct = np.array([point.drain_eff_pct() for point in points])
    pout_fit = parabola(vdrain, pout_mw)
    idrain_fit = parabola(vdrain, idrain_ma)
    fitted_eff = 100 * parabola_at(pout_fit, vdrain) / (vdrain * parabola_at(idrain_fit, vdrain))
    return {
        "pout_mw": (pout_fit, float(np.max(np.abs(parabola_at(pout_fit, vdrain) - pout_mw)))),
        "idrain_ma": (idrain_fit, float(np.max(np.abs(parabola_at(idrain_fit, vdrain) - idrain_ma)))),
        "eff_error_pct": float(np.max(np.abs(fitted_eff - eff_pct))),
    }


def spice_number(text):
    """A SPICE value with its scale suffix (6.243n, 0.4081p, 12.2522e9)."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
              "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)
