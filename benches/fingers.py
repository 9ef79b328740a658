#!/usr/bin/env python3
"""Command bench `fingers`: each merged device against the fingers it stands for.

The stage simulates every drawn block from its C-only extraction with the parallel fingers
merged into one device each (layout/merge_fingers.py). This bench reads, for each cell named
on its command line, Magic's extraction as written (build/extracted/CELL.spice) and the merged
netlist that the stage simulates, pairs each merged device with its fingers, and
simulates both at the corner, each on nets of its own, in three operating points:

- off:     gate and source at the body's rail, drain at the other rail
- off_low: the same with the drain 0.2 V from the body's rail
- on:      gate at the other rail, drain 0.1 V from the source

It prints the largest difference of a terminal current between a merged device and its
fingers, in percent of the fingers' largest terminal current, over the off points and over
the on point. The source is the channel net on the body, or else the one not on the gate.
Where a device's nets are shared, the body's rail wins, then the source's, the gate's and
the drain's. A device whose two channel nets are one is left out, and so is a device in a
state that puts all its nets at one level, since no current flows through it then. Currents
under 1 fA are taken as 1 fA in the scale, so that a device carrying next to nothing does
not turn the simulator's rounding into a difference.

The merged devices are read from $SIGNOFF_NETLIST, which holds what the stage simulates.
"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402
from model.bench import BenchError, ngspice  # noqa: E402

STATES = ("off", "off_low", "on")
FLOOR_A = 1e-15
OFF_LOW_V = 0.2
ON_VDS = 0.1
PRINTED = re.compile(r"^i\((v[a-z0-9_]+)\)\s*=\s*(\S+)\s*$", re.I | re.M)


def is_pfet(model):
    return "pfet" in model.lower()


def fields_of(line, where):
    """Nets, model and key=value sizes of one device line, the sizes as numbers."""
    fields = line.split()
    if len(fields) < 6:
        raise BenchError(f"{where}: a device needs four nets and a model: {line.strip()!r}")
    sizes = {}
    for pair in fields[6:]:
        key, equals, value = pair.partition("=")
        if not equals:
            raise BenchError(f"{where}: {pair!r} is no key=value pair")
        try:
            sizes[key.lower()] = float(value)
        except ValueError:
            raise BenchError(f"{where}: {pair!r} is not a plain number") from None
    for key in ("w", "l"):
        if key not in sizes:
            raise BenchError(f"{where}: device has no {key}")
    return fields[1:5], fields[5], sizes


def transistor_lines(text, name):
    """(line number, line) of each transistor in a flat extracted netlist."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped[0] not in "xX":
            continue
        if any(merge_fingers.PASSIVE.match(field) for field in stripped.split()[1:]):
            continue
        found.append((f"{name} line {number}", stripped))
    if not found:
        raise BenchError(f"{name}: no transistors found")
    return found


def device_key(model, first, gate, second, body, length, width):
    """Model, sorted channel nets, gate, body, length and total width: one device's identity."""
    return (model, first, gate, second, body, round(length, 6), round(width, 6))


def pair_devices(written, merged, cell="cell"):
    """Each merged device with its fingers: a list of (key, merged line, finger lines).

    Fingers are read and grouped by the merge's own rules (merge_fingers.parse_device and
    finger_key); a merged device finds its group by nets, model, length and total width,
    which is its w times its multiplier (w alone where nf counts the fingers).
    """
    groups = {}
    for where, line in transistor_lines(written, f"{cell} as written"):
        try:
            key, _ = merge_fingers.finger_key(*merge_fingers.parse_device(line, where))
        except merge_fingers.MergeError as error:
            raise BenchError(str(error)) from None
        group = groups.setdefault(key, {"width": 0.0, "lines": []})
        group["width"] += key[-1]
        group["lines"].append(line)
    by_total = {}
    for key, group in groups.items():
        by_total.setdefault(device_key(*key[:-1], group["width"]), []).append(group)
    pairs = []
    for where, line in transistor_lines(merged, f"{cell} merged"):
        (drain, gate, source, body), model, sizes = fields_of(line, where)
        first, second = sorted((drain, source))
        key = device_key(model, first, gate, second, body, sizes["l"], sizes["w"] * sizes.get("m", 1.0))
        found = by_total.get(key)
        if not found:
            raise BenchError(f"{where}: no fingers of the same nets, length and total width in the "
                             f"extraction as written, or none left by another merged device: {line!r}")
        group = found.pop()
        group["paired"] = True
        pairs.append((key, line, group["lines"]))
    missing = [key for key, group in groups.items() if not group.get("paired")]
    if missing:
        model, first, gate, second, body = missing[0][:5]
        raise BenchError(f"{cell}: {len(missing)} device(s) of the extraction as written have no "
                         f"merged device, the first {model} on {first} {gate} {second} {body}")
    return pairs


def bias(key, state, vdd):
    """Voltage of each of a device's nets in one state, by the order body, source, gate, drain."""
    model, first, gate, second, body = key[:5]
    rail, other = (vdd, 0.0) if is_pfet(model) else (0.0, vdd)
    toward = -1.0 if is_pfet(model) else 1.0
    if body in (first, second):
        source = body
    elif gate in (first, second):
        # a diode: its gate's net is the drain side, so that the device can turn on
        source = second if gate == first else first
    else:
        source = first
    drain = second if source == first else first
    levels = {
        "off": (rail, other),
        "off_low": (rail, rail + toward * OFF_LOW_V),
        "on": (other, rail + toward * ON_VDS),
    }
    gate_v, drain_v = levels[state]
    volts = {}
    for net, value in ((body, rail), (source, rail), (gate, gate_v), (drain, drain_v)):
        volts.setdefault(net, value)
    return volts


def rename(line, nodes):
    """A device line on the bench's own nodes."""
    fields = line.split()
    return " ".join([fields[0], *(nodes[net] for net in fields[1:5]), *fields[5:]])


def deck(header, pairs, state, vdd):
    """One operating point of every merged device and of each of its fingers, each on nets of its own.

    The fingers of a device are parallel, so their currents are summed here rather than in
    ngspice: 1200 fingers on shared nets missed KCL by 2% at 240 pA in ngspice's solution.
    """
    body = [f"* fingers: merged devices against their fingers, {state}", f".include {header}"]
    sources = []
    for index, (key, merged, fingers) in enumerate(pairs):
        volts = bias(key, state, vdd)
        copies = [("m", f"m{index}", merged)]
        copies += [("f", f"f{index}_{count}", line) for count, line in enumerate(fingers)]
        for form, prefix, line in copies:
            nodes = {net: f"{prefix}_{number}" for number, net in enumerate(volts)}
            body.append(f"x{prefix} {rename(line, nodes).split(None, 1)[1]}")
            for net, node in nodes.items():
                body.append(f"v{node} {node} 0 dc {volts[net]:.6g}")
                sources.append(f"v{node}")
    body += [".control", "op", *(f"print i({name})" for name in sources), ".endc", ".end"]
    return "\n".join(body) + "\n", sources


def currents(log, sources):
    """Current of each named source from an ngspice log of print lines; every one must be there."""
    found = {}
    for name, value in PRINTED.findall(log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            raise BenchError(f"unreadable current {value!r} of {name}") from None
    missing = [name for name in sources if name not in found]
    if missing:
        raise BenchError(f"{len(missing)} current(s) not printed, the first {missing[0]}")
    return found


def error_pct(merged, fingers):
    """Largest difference of a terminal current, in percent of the fingers' largest one."""
    if len(merged) != len(fingers) or not fingers:
        raise BenchError("a merged device and its fingers must have the same terminals")
    scale = max(FLOOR_A, *(abs(value) for value in fingers))
    return 100 * max(abs(a - b) for a, b in zip(merged, fingers)) / scale


def worst(errors):
    """The largest error and what it belongs to, from (error, label) pairs."""
    if not errors:
        raise BenchError("no device was compared")
    return max(errors, key=lambda item: item[0])


def compare(pairs, found, state, vdd):
    """(error in percent, label) of each device in one state."""
    errors = []
    for index, (key, _, lines) in enumerate(pairs):
        volts = bias(key, state, vdd)
        if len(set(volts.values())) == 1:
            continue
        terminals = range(len(volts))
        merged = [found[f"vm{index}_{n}"] for n in terminals]
        fingers = [sum(found[f"vf{index}_{count}_{n}"] for count in range(len(lines)))
                   for n in terminals]
        model, first, gate, second, body = key[:5]
        errors.append((error_pct(merged, fingers), f"{model} on {first} {gate} {second} {body}, {state}"))
    return errors


def subcircuits(text):
    """Body of each .subckt in a netlist, by name."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if name is not None or len(words) < 2:
                raise BenchError(f"unexpected .subckt line {line.strip()!r}")
            name, found[words[1]] = words[1], []
        elif words and words[0].lower() == ".ends":
            if name is None:
                raise BenchError(".ends without .subckt")
            name = None
        elif name is not None:
            found[name].append(line)
    if name is not None:
        raise BenchError(f".subckt {name} has no .ends")
    return {cell: "\n".join(lines) for cell, lines in found.items()}


def run(folder, header, netlist, vdd, cells, extracted):
    simulated = subcircuits(Path(netlist).read_text())
    pairs = []
    for cell in cells:
        if cell not in simulated:
            raise BenchError(f"{netlist} has no subcircuit {cell}")
        written = extracted / f"{cell}.spice"
        if not written.is_file():
            raise BenchError(f"{written}: file not found")
        for key, line, fingers in pair_devices(written.read_text(), simulated[cell], cell):
            # a device with one net on both sides of its channel carries no current through it
            if key[1] != key[3]:
                pairs.append((key, line, fingers))
    if not pairs:
        raise BenchError("no device with a channel between two nets")
    errors = {}
    for state in STATES:
        text, sources = deck(header, pairs, state, vdd)
        ngspice(folder, f"fingers_{state}.sp", text)
        log = (folder / f"fingers_{state}.log").read_text()
        errors[state] = compare(pairs, currents(log, sources), state, vdd)
    off = worst(errors["off"] + errors["off_low"])
    on = worst(errors["on"])
    report = [f"{len(pairs)} merged devices against their fingers",
              f"largest off difference {off[0]:.4g}%: {off[1]}",
              f"largest on difference {on[0]:.4g}%: {on[1]}"]
    (folder / "fingers.md").write_text("\n".join(report) + "\n")
    return {"off_error_pct": off[0], "on_error_pct": on[0]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+", help="drawn cells whose merged netlists to compare")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"benches/fingers.py: error: {missing} is not set", file=sys.stderr)
        return 2
    try:
        figures = run(folder, header, netlist, vdd, args.cells, args.extracted)
    except BenchError as error:
        print(f"benches/fingers.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
