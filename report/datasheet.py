#!/usr/bin/env python3
"""Write the row tables of doc/datasheet.md from the last sign-off run and the configurations."""

import argparse
import csv
import itertools
import math
import sys
import tomllib
from pathlib import Path

STAGE_CONFIG = Path("signoff/pintail.toml")
STAGE_VALUES = Path("build/signoff/pintail/spec/values.csv")
RUNS = Path("build/signoff")
LAYOUTS = Path("layout")
DATASHEET = Path("doc/datasheet.md")
CELL_NETLISTS = Path("build/cells")
TOP_NETLIST = Path("netlist/pa_top.spice")

BEGIN = "<!-- row tables: written by `make datasheet` (report/datasheet.py) from the last sign-off run; do not edit by hand -->"
END = "<!-- end of the row tables -->"

HEADER = ["row", "where", "value", "unit", "netlist"]

# The bias bench opens the loop on its own schematic copy of pa_input, loaded by
# pa_taper and pa_decap. The whole stage is in the deck (start-up) but not in that loop.
FIGURE_SOURCES = {"bias.phase_margin_deg": "schematic"}

# figures that signoff reads from a drawn cell's box rather than from a bench
BOX_FIGURES = ("width_um", "height_um", "area_um2")


class DatasheetError(Exception):
    pass


# configurations

def load_config(path):
    """A configuration with its includes, as corners, specs, benches and cells."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None

    includes = data.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    parts = [load_config(include) for include in includes]

    config = {"path": path, "kind": data.get("kind"), "library": data.get("library", {}),
              "corners": [], "specs": [], "benches": {}, "cells": {}}
    for part in parts:
        config["kind"] = config["kind"] or part["kind"]
        config["library"] = config["library"] or part["library"]
        config["corners"] += part["corners"]
        config["specs"] += part["specs"]
        config["benches"].update(part["benches"])
        config["cells"].update(part["cells"])
    config["corners"] += [corner["name"] for corner in data.get("corner", [])]
    config["specs"] += data.get("spec", [])
    config["benches"].update({bench["name"]: bench for bench in data.get("bench", [])})
    config["cells"].update({cell["name"]: cell for cell in data.get("cell", [])})
    return config


def canonical(text):
    """A setting as text, so that 0.30 and 0.3 or -40 and -40.0 compare equal."""
    text = str(text)
    try:
        return format(float(text), "g")
    except ValueError:
        return text


def expected_places(spec, corners):
    """Every (corner, sample, settings) at which the row must have a value."""
    samples = spec.get("samples", 0)
    names = spec.get("corners") or (["tt"] if samples else corners)
    settings = spec.get("at", {})
    keys = sorted(settings)
    choices = [settings[key] if isinstance(settings[key], list) else [settings[key]] for key in keys]
    places = set()
    for corner in names:
        for combination in itertools.product(*choices):
            at = tuple((key, canonical(value)) for key, value in zip(keys, combination))
            for sample in (range(1, samples + 1) if samples else [None]):
                places.add((corner, sample, at))
    return places


def parse_where(where):
    """'tt sample 3 temp=-40' or 'tt temp=-40 sample 3' as ('tt', 3, (('temp', '-40'),))."""
    words = where.split()
    if not words or "=" in words[0]:
        raise DatasheetError(f"no corner in {where!r}")
    corner, rest, sample = words[0], words[1:], None
    # signoff writes a row's settings before its sample number
    if "sample" in rest:
        index = rest.index("sample")
        if index + 1 >= len(rest) or not rest[index + 1].isdigit():
            raise DatasheetError(f"no sample number in {where!r}")
        sample, rest = int(rest[index + 1]), rest[:index] + rest[index + 2:]
    settings = []
    for word in rest:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise DatasheetError(f"cannot read {word!r} in {where!r}")
        settings.append((key, canonical(value)))
    return corner, sample, tuple(sorted(settings))


def box_place(spec, where):
    """A drawn box's row is written at 'the bounding box of CELL'; it stands at the row's one corner."""
    if where != f"the bounding box of {box_cell(spec)}":
        raise DatasheetError(f"row {spec['name']} reads the box of {box_cell(spec)}, but was written at {where!r}")
    corners = spec.get("corners", [])
    if len(corners) != 1:
        raise DatasheetError(f"row {spec['name']} reads a drawn box, so it must name one corner")
    return corners[0], None, ()


# sources

def included_lines(path, seen=None):
    """Lines of a deck and of every file it .includes, relative to each file."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    lines = []
    for line in path.read_text().splitlines():
        lines.append(line)
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            lines += included_lines(path.parent / words[1].strip("'\""), seen)
    return lines


def instantiated(lines):
    """Subcircuit names of every X line."""
    names = set()
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX":
            names.add(words[-1].lower())
    return names


def bench_source(config, bench_name):
    if bench_name == "model":
        return "model"
    if config["kind"] == "analog":
        return "extracted"
    bench = config["benches"].get(bench_name)
    if bench is None:
        raise DatasheetError(f"{config['path']}: no bench {bench_name!r}")
    if "deck" in bench:
        cells = instantiated(included_lines(bench["deck"]))
    elif bench.get("cell"):
        # a command bench names the cells whose netlists it reads
        cells = {bench["cell"]} if isinstance(bench["cell"], str) else set(bench["cell"])
    else:
        raise DatasheetError(f"{config['path']}: bench {bench_name!r} has neither a deck nor cells, "
                             "so its source is unknown")
    drawn = [name for name, cell in config["cells"].items() if name in cells and (cell.get("extracted") or cell.get("layout"))]
    return "extracted" if drawn else "schematic"


def box_cell(spec):
    """The cell whose drawn box the row reads (pa_core.width_um), or None."""
    cell, _, name = spec["figure"].partition(".")
    return cell if name in BOX_FIGURES else None


def row_source(config, spec):
    figure = spec["figure"]
    if figure in FIGURE_SOURCES:
        return FIGURE_SOURCES[figure]
    if box_cell(spec):
        return "drawn"
    return bench_source(config, figure.split(".")[0])


def is_model_row(spec):
    return spec["figure"].split(".")[0] == "model"


# drawn blocks

def drawn_blocks(layouts=LAYOUTS):
    """Names of the drawn blocks: one Magic script each, and a configuration signoff/NAME.toml."""
    names = sorted(path.stem for path in Path(layouts).glob("*.tcl"))
    if not names:
        raise DatasheetError(f"{layouts}: no block scripts")
    return names


def drawn_box(name, config, values):
    """Width and height of a drawn block, from its configuration's box rows."""
    sizes = {}
    for spec in config["specs"]:
        cell, _, figure = spec["figure"].partition(".")
        if cell == name and figure in ("width_um", "height_um"):
            found = values.get(spec["name"], {})
            if len(found) != 1:
                raise DatasheetError(f"{config['path']}: row {spec['name']} has {len(found)} values, not one")
            sizes[figure] = next(iter(found.values()))
    if set(sizes) != {"width_um", "height_um"}:
        raise DatasheetError(f"{config['path']}: no rows for the width and height of {name}")
    return sizes["width_um"], sizes["height_um"]


# area

# The kit has each spiral's model but no layout under the model's name. Its GDS holds three
# test coils whose turn counts and inner sizes match the models' names, so the footprint is
# taken from the coil of the same turns and size (read from the kit's sky130_fd_pr.gds).
COILS = {"sky130_fd_pr__ind_05_125": ("sky130_fd_pr__rf_test_coil2", 270.0, 265.0)}
SD_STRIP_UM = 0.29


def netlist_devices(path):
    """(model, parameters) of every X line of a netlist, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        parameters = {}
        for word in words:
            key, equals, value = word.partition("=")
            if equals:
                parameters[key.lower()] = value
        devices.append((model, parameters))
    return devices


def parameter(model, parameters, key, default=None):
    text = parameters.get(key, default)
    if text is None:
        raise DatasheetError(f"{model} has no {key}")
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{model}: {key}={text} is not a number") from None


def device_area_um2(model, parameters):
    """The device's own area: gate and S/D strips of a MOS, the plate of a MIM, the body of a resistor."""
    count = parameter(model, parameters, "m", 1)
    length = parameter(model, parameters, "l")
    if "fet_" in model:
        fingers = parameter(model, parameters, "nf", 1)
        width = parameter(model, parameters, "w")
        return count * (fingers * (length + SD_STRIP_UM) + SD_STRIP_UM) * width / fingers
    if "cap_mim" in model:
        return count * parameter(model, parameters, "w") * length
    if "res_high_po_" in model:
        return count * float(model.rsplit("_", 1)[1].replace("p", ".")) * length
    if "res_generic_po" in model:
        return count * parameter(model, parameters, "w") * length
    raise DatasheetError(f"no area rule for {model}")


def cell_device_area_um2(path):
    devices = netlist_devices(path)
    if not devices:
        raise DatasheetError(f"{path}: no devices")
    return sum(device_area_um2(model, parameters) for model, parameters in devices)


def coil_instances(path):
    """Spiral models that a netlist instantiates, one entry an instance."""
    return [model for model, _ in netlist_devices(path) if model.startswith("sky130_fd_pr__ind_")]


def area_table(cells, boxes, netlists=CELL_NETLISTS, top=TOP_NETLIST):
    """Each block's area: a drawn block's box, the others estimated from their devices
    times the ratio of the drawn boxes to the drawn blocks' own devices."""
    missing = sorted(set(boxes) - set(cells))
    if missing:
        raise DatasheetError(f"drawn block {', '.join(missing)} is no cell of the stage")
    if not boxes:
        raise DatasheetError("no drawn block to scale the others by")
    devices = {cell: cell_device_area_um2(Path(netlists) / f"{cell}.spice") for cell in cells}
    ratio = sum(width * height for width, height in boxes.values()) / sum(devices[cell] for cell in boxes)
    lines = ["| block | devices (um2) | area (um2) | how |", "|---|---|---|---|"]
    total = 0.0
    for cell in cells:
        if cell in boxes:
            width, height = boxes[cell]
            area, how = width * height, f"drawn, {width:.2f} x {height:.2f} um (layout/{cell}.tcl)"
        else:
            area, how = ratio * devices[cell], f"estimated, its devices times {ratio:.2f}"
        total += area
        lines.append(f"| {cell} | {devices[cell]:.0f} | {area:.0f} | {how} |")
    for model in coil_instances(top):
        if model not in COILS:
            raise DatasheetError(f"{top}: no footprint for the spiral {model}")
        coil, width, height = COILS[model]
        total += width * height
        lines.append(f"| {model} | | {width * height:.0f} | the kit's coil {coil}, {width:g} x {height:g} um, "
                     "matched by turns and inner size, no keep-out |")
    lines.append(f"| total | | {total:.0f} | |")
    return ratio, "\n".join(lines)


# values

def read_values(path, config):
    """Values of a values.csv as {row: {place: value}}, checked against the configuration."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    specs = {spec["name"]: spec for spec in config["specs"]}
    places = {name: expected_places(spec, config["corners"]) for name, spec in specs.items()}

    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != HEADER:
        found = ",".join(rows[0]) if rows else "nothing"
        raise DatasheetError(f"{path}: header must be {','.join(HEADER)}, found {found}")

    values = {name: {} for name in specs}
    for number, fields in enumerate(rows[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = fields
        if name not in specs:
            raise DatasheetError(f"{path}: line {number}: unknown row {name!r}")
        spec = specs[name]
        place = box_place(spec, where) if box_cell(spec) else parse_where(where)
        if place not in places[name]:
            raise DatasheetError(f"{path}: line {number}: row {name} does not run at {where!r}")
        if place in values[name]:
            raise DatasheetError(f"{path}: line {number}: second value of {name} at {where!r}")
        if spec.get("unit") and unit != spec["unit"]:
            raise DatasheetError(f"{path}: line {number}: {name} in {unit!r}, the row says {spec['unit']!r}")
        if config["kind"] == "analog" and netlist != "layout":
            raise DatasheetError(f"{path}: line {number}: {name} was not simulated on the layout")
        if not text.strip() and is_model_row(spec):
            continue
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: value {text!r} of {name} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number}: value of {name} is {text}")
        values[name][place] = value

    for name, spec in specs.items():
        if is_model_row(spec):
            continue
        missing = places[name] - set(values[name])
        if missing:
            shown = ", ".join(sorted(place_text(place) for place in missing)[:4])
            raise DatasheetError(f"{path}: row {name} has no value at {shown}")
    return values


# margins and worst cases

def margin(spec, value):
    """Distance to the limit in the row's unit, positive when met; None with no limit."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances) if distances else None


def worst(spec, values):
    """The (place, value) with the least margin."""
    if not values:
        raise DatasheetError(f"row {spec['name']}: no values to pick from")
    if "min" not in spec and "max" not in spec:
        raise DatasheetError(f"row {spec['name']} has no limit, so it has no worst value")
    return min(values.items(), key=lambda item: margin(spec, item[1]))


# table

def number(value):
    return f"{value:.4g}"


def place_text(place):
    corner, sample, settings = place
    words = [corner] + ([f"sample {sample}"] if sample else []) + [f"{key}={value}" for key, value in settings]
    return " ".join(words)


def limit_text(spec):
    if "min" in spec and "max" in spec:
        text = f"{number(spec['min'])} to {number(spec['max'])}"
    elif "min" in spec:
        text = f"at least {number(spec['min'])}"
    elif "max" in spec:
        text = f"at most {number(spec['max'])}"
    else:
        text = "none"
    return f"{text} (stretch)" if spec.get("stretch") else text


def figure_text(spec):
    text = spec.get("about", spec["name"]).split(";")[0]
    settings = spec.get("at", {})
    if settings:
        text += ", at " + ", ".join(f"{key}={value}" for key, value in sorted(settings.items()))
    return text


def cell_text(spec, values):
    """One corner's cell: the value and its margin, or the worst of several places."""
    if len(values) == 1:
        value = next(iter(values.values()))
        distance = margin(spec, value)
        return number(value) if distance is None else f"{number(value)} ({distance:+.3g})"
    if "min" not in spec and "max" not in spec:
        return f"{number(min(values.values()))} to {number(max(values.values()))}"
    place, value = worst(spec, values)
    corner, sample, settings = place
    which = f"sample {sample}" if sample else " ".join(f"{key}={value}" for key, value in settings)
    return f"{number(value)} ({margin(spec, value):+.3g}), {which}"


def table(config, values):
    corners = config["corners"]
    lines = ["| row | figure | unit | limit | " + " | ".join(corners) + " | source |",
             "|---|---|---|---|" + "---|" * len(corners) + "---|"]
    for spec in config["specs"]:
        name = spec["name"]
        places = expected_places(spec, corners)
        cells = []
        for corner in corners:
            here = {place: value for place, value in values[name].items() if place[0] == corner}
            if here:
                cells.append(cell_text(spec, here))
            elif any(place[0] == corner for place in places):
                cells.append("not measured")
            else:
                cells.append("")
        lines.append(f"| {name} | {figure_text(spec)} | {spec.get('unit', '')} | {limit_text(spec)} | "
                     + " | ".join(cells) + f" | {row_source(config, spec)} |")
    return "\n".join(lines)


def summary(config, values):
    """A sentence on the rows that are missed or not measured."""
    missed, unmeasured = [], []
    for spec in config["specs"]:
        name = spec["name"]
        if not values[name]:
            unmeasured.append(name)
            continue
        if "min" not in spec and "max" not in spec:
            continue
        corners = sorted({place[0] for place, value in values[name].items() if margin(spec, value) < 0},
                         key=config["corners"].index)
        if corners:
            missed.append(f"{name} at {', '.join(corners)}" + (" (stretch)" if spec.get("stretch") else ""))
    words = []
    if missed:
        words.append("Missed: " + "; ".join(missed) + ".")
    if unmeasured:
        words.append("Not measured: " + ", ".join(unmeasured) + ".")
    return " ".join(words) or "Every row with a limit is met."


def section(config, values, values_path):
    folder = Path(values_path).parent.parent
    return (f"Made by `make signoff`, which runs `signoff run -v {config['path']}`, "
            f"and read from {values_path} in the run folder {folder}. "
            f"{summary(config, values)}\n\n{table(config, values)}")


# rail, its row with the carrier on, with the carrier off, and with EN low (in uA)
SUPPLY_ROWS = [("VDRAIN", "supply_current_vdrain", "rest_current_vdrain", "off_current_vdrain"),
               ("VDRV", "supply_current_vdrv", "rest_current_vdrv", "off_current_vdrv"),
               ("VDDA", "supply_current_vdda", "rest_current_vdda", "off_current_vdda")]


def supply_table(config, values):
    """Each rail's current in mA at each corner, carrier on, carrier off and EN low, from the rows' plain runs."""
    corners = config["corners"]
    lines = ["| rail | state | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for rail, on_row, off_row, disabled_row in SUPPLY_ROWS:
        for words, row, scale in (("carrier on", on_row, 1.0), ("carrier off", off_row, 1.0),
                                  ("EN low, +3 dBm carrier", disabled_row, 1e-3)):
            if row not in values:
                raise DatasheetError(f"no row {row} in {config['path']}")
            cells = []
            for corner in corners:
                value = values[row].get((corner, None, ()))
                if value is None:
                    raise DatasheetError(f"row {row} has no plain value at {corner}")
                cells.append(number(scale * value))
            lines.append(f"| {rail} | {words} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def generated(stage, stage_values, stage_path, blocks, areas):
    """The marked part of the datasheet; blocks holds (name, configuration, values, values path)."""
    ratio, area_text = areas
    block_sections = []
    for name, config, values, path in blocks:
        block_sections += [f"#### {name}", section(config, values, path)]
    return "\n\n".join([
        BEGIN,
        "### The whole stage",
        section(stage, stage_values, stage_path),
        "### Supply current",
        "Mean current of each rail in mA, from the same run. With the carrier on it is taken over the last "
        "ten cycles of the top bench at 0 dBm, and with the carrier off over the last 100 ns of the idle "
        "bench's power-up runs, the worst of its six supply orders. With EN low it is taken over the last "
        "ten cycles of the enable_off bench, with 2 mW (+3 dBm) available and VDRAIN at the corner's value.",
        supply_table(stage, stage_values),
        "### The drawn blocks alone",
        "Each drawn block has a configuration of its own, which checks its layout and runs one bench "
        "on its extraction alone.",
        *block_sections,
        "### Area",
        "A drawn block's box comes from its own run's width and height rows. Every other block is "
        f"estimated from its devices in {CELL_NETLISTS}: the gate and S/D strips of each MOS, each MIM "
        "plate and each resistor body, times the ratio of the drawn boxes to the drawn blocks' own devices "
        f"({ratio:.2f}). The spirals are the footprints of the kit's coil cells, counted from {TOP_NETLIST}.",
        area_text,
        END])


def replace_section(text, body):
    """text with everything from BEGIN to END replaced by body, which carries both markers."""
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or begins[0] > ends[0]:
        raise DatasheetError(f"need one begin marker and one end marker after it, "
                             f"found {len(begins)} and {len(ends)}")
    return "\n".join(lines[:begins[0]] + body.splitlines() + lines[ends[0] + 1:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage-values", type=Path, default=STAGE_VALUES)
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the drawn blocks' run folders")
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    args = parser.parse_args(argv)

    try:
        stage = load_config(STAGE_CONFIG)
        stage_values = read_values(args.stage_values, stage)
        blocks, boxes = [], {}
        for name in drawn_blocks():
            config = load_config(Path("signoff") / f"{name}.toml")
            path = args.runs / name / "spec" / "values.csv"
            values = read_values(path, config)
            blocks.append((name, config, values, path))
            boxes[name] = drawn_box(name, config, values)
        if not args.datasheet.is_file():
            raise DatasheetError(f"{args.datasheet}: file not found")
        areas = area_table(stage["library"]["cells"], boxes)
        body = generated(stage, stage_values, args.stage_values, blocks, areas)
        text = replace_section(args.datasheet.read_text(), body)
    except DatasheetError as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    args.datasheet.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
