#!/usr/bin/env python3
"""Merge the parallel fingers of a C-only extraction into one device each.

Magic writes every finger of pa_core as a transistor of its own (380 of them),
which makes the whole-stage benches ten to twenty times slower than the
schematic. With capacitance only, fingers on the same nets with the same length
and width are parallel copies of one finger, so each group becomes one line:
that finger, with the group's junctions shared out evenly, times the finger
count through the kit's two multipliers, mult (which scales the mismatch) and
ngspice's m (which scales every current). A device of summed width and nf
would not do: ngspice adds its gmin across each junction once a device, so
held off at the slow corners, where the kit's leakage is below gmin, it drew a
fraction of its fingers' current (benches/fingers.py compares the two).
Wiring capacitors and the kit's MIM capacitors and resistors are kept as they are.
"""

import argparse
import re
import sys
from pathlib import Path

SIZE_KEYS = ("ad", "as", "pd", "ps")
PASSIVE = re.compile(r"^sky130_fd_pr__(cap_mim|res_)", re.IGNORECASE)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class MergeError(Exception):
    pass


def number(text, where):
    if not NUMBER.match(text):
        raise MergeError(f"{where}: {text!r} is not a plain number")
    return float(text)


def parse_device(line, where):
    """Nets, model and sizes of one X line: X0 D G S B model key=value ..."""
    fields = line.split()
    if len(fields) < 6:
        raise MergeError(f"{where}: a device needs four nets and a model: {line.strip()!r}")
    drain, gate, source, body, model = fields[1:6]
    sizes = {}
    for pair in fields[6:]:
        key, equals, value = pair.partition("=")
        if not equals:
            raise MergeError(f"{where}: {pair!r} is no key=value pair")
        sizes[key.lower()] = number(value, where)
    for key in ("w", "l", *SIZE_KEYS):
        if key not in sizes:
            raise MergeError(f"{where}: device has no {key}")
    # a multiplier or any other size would be lost in the sum, so it stops the merge
    others = sorted(set(sizes) - {"w", "l", *SIZE_KEYS})
    if others:
        raise MergeError(f"{where}: cannot merge a device with {', '.join(others)}")
    return drain, gate, source, body, model, sizes


def finger_key(drain, gate, source, body, model, sizes):
    """The device that a finger belongs to, and its sizes with the junctions on that device's nets.

    Either S/D orientation is the same device, so the two channel nets are sorted; fingers with
    the same key are parallel copies of one device.
    """
    first, second = sorted((drain, source))
    sizes = dict(sizes)
    if first != drain:
        sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
        sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
    return (model, first, gate, second, body, sizes["l"], sizes["w"]), sizes


def merge(lines):
    """Lines of the merged netlist, in the order header, devices, capacitors, end."""
    head, devices, rest = [], {}, []
    for number_, line in enumerate(lines, start=1):
        where = f"line {number_}"
        text = line.strip()
        if not text or text.startswith("*"):
            (rest if devices else head).append(line.rstrip("\n"))
        elif text.lower().startswith(".subckt"):
            head.append(line.rstrip("\n"))
        elif text[0] in "xX" and any(PASSIVE.match(field) for field in text.split()[1:]):
            rest.append(line.rstrip("\n"))
        elif text[0] in "xX":
            drain, gate, source, body, model, sizes = parse_device(text, where)
            key, sizes = finger_key(drain, gate, source, body, model, sizes)
            total = devices.setdefault(key, {"fingers": 0, **{k: 0.0 for k in SIZE_KEYS}})
            total["fingers"] += 1
            for size in SIZE_KEYS:
                total[size] += sizes[size]
        elif text[0] in "cC" or text.lower().startswith(".ends"):
            rest.append(line.rstrip("\n"))
        else:
            raise MergeError(f"{where}: unexpected line {text!r}")
    if not devices:
        raise MergeError("no devices found")
    if not any(line.strip().lower().startswith(".ends") for line in rest):
        raise MergeError("no .ends line")

    # Magic names its devices X0, X1, ..., which the kept passives still carry
    merged = []
    for index, (key, total) in enumerate(devices.items()):
        model, drain, gate, source, body, length, width = key
        fingers = total["fingers"]
        sizes = " ".join(f"{size}={total[size] / fingers:.8g}" for size in SIZE_KEYS)
        merged.append(f"XM{index} {drain} {gate} {source} {body} {model} "
                      f"w={width:.6g} l={length:.6g} {sizes} mult={fingers} m={fingers}")
    return head + merged + rest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    try:
        if not args.extracted.is_file():
            raise MergeError(f"{args.extracted}: file not found")
        lines = merge(args.extracted.read_text().splitlines())
    except MergeError as error:
        print(f"merge_fingers.py: error: {args.extracted}: {error}", file=sys.stderr)
        return 1
    note = f"* written by layout/merge_fingers.py from {args.extracted}, parallel fingers merged"
    args.merged.write_text("\n".join([lines[0], note, *lines[1:]]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
