#!/usr/bin/env python3
# Liberty estimate of the sequencer's share of the sleep current. d_cosim draws
# no current, so the sleep figure adds this to what the transistors draw.
# The cells are those of the routed netlist, as the flow script lists them.

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIB_SUBDIR = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
LIB_PREFIX = "sky130_fd_sc_hd__"
CLOCK_HZ = 200e6
CLOCK_SLEW_NS = 0.1


class EstimateError(Exception):
    pass


# CORNER CHOICE

CORNER_NAME = re.compile(r"^(?P<prefix>.*?)(?P<process>[a-z]{2})_(?P<sign>n?)(?P<temp>\d+)C_"
                         r"(?P<volt>\d+)v(?P<mv>\d+)(?P<suffix>_[a-z]+)?\.lib$")


def corner_of(name):
    match = CORNER_NAME.match(name)
    if not match:
        return None
    temp = float(match["temp"]) * (-1 if match["sign"] else 1)
    vdd = float(f"{match['volt']}.{match['mv']}")
    return match["process"], vdd, temp, bool(match["suffix"])


def nearest_library(directory, process, vdd, temp):
    """Same process, then nearest temperature, then nearest supply; leakage follows temperature first."""
    directory = Path(directory)
    if not directory.is_dir():
        raise EstimateError(f"no Liberty directory {directory}")
    candidates = []
    for path in sorted(directory.glob("*.lib")):
        corner = corner_of(path.name)
        if corner and corner[0] == process:
            _, lib_vdd, lib_temp, extra = corner
            candidates.append(((abs(lib_temp - temp), abs(lib_vdd - vdd), extra, path.name), path))
    if not candidates:
        raise EstimateError(f"no {process} Liberty file in {directory}")
    return min(candidates)[1]


# LIBERTY READING

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\[ \t]*\r?\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def tokens(text):
    position = 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise EstimateError(f"unreadable Liberty text near offset {position}")
        position = match.end()
        token = match.group()
        if token.isspace() or token.startswith("/*") or token.startswith("\\"):
            continue
        yield token
    if position != len(text):
        raise EstimateError("unreadable Liberty text at its end")


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse_group_body(stream):
    """Reads statements up to the closing brace: attributes, complex attributes and groups."""
    attributes, groups = {}, []
    while True:
        token = next(stream, None)
        if token is None:
            raise EstimateError("Liberty group not closed")
        if token == "}":
            return attributes, groups
        if token == ";":
            continue
        name = token
        token = next(stream, None)
        if token == ":":
            value = next(stream, None)
            if value is None or value in "(){};:":
                raise EstimateError(f"Liberty attribute {name} has no value")
            attributes[name] = unquote(value)
            if next(stream, None) != ";":
                raise EstimateError(f"Liberty attribute {name} not ended")
        elif token == "(":
            arguments = []
            for token in stream:
                if token == ")":
                    break
                if token != ",":
                    arguments.append(unquote(token))
            else:
                raise EstimateError(f"Liberty statement {name} not closed")
            token = next(stream, None)
            if token == "{":
                body_attributes, body_groups = parse_group_body(stream)
                groups.append((name, arguments, body_attributes, body_groups))
            elif token == ";" or token == "}":
                attributes.setdefault(name, arguments)
                if token == "}":
                    return attributes, groups
            else:
                raise EstimateError(f"Liberty statement {name} not ended")
        else:
            raise EstimateError(f"unexpected Liberty token after {name}")


def group_text(text, start):
    """The text between the brace after start and its matching brace."""
    open_at = text.find("{", start)
    if open_at < 0:
        raise EstimateError("Liberty group without a body")
    depth = 0
    for match in re.finditer(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|[{}]', text[open_at:], re.S):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return text[open_at + 1:open_at + match.start() + 1]
    raise EstimateError("Liberty group not closed")


def unit_scale(value, units):
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*", value)
    if not match or match[2].lower() not in units:
        raise EstimateError(f"unknown Liberty unit {value!r}")
    return float(match[1]) * units[match[2].lower()]


def numbers(values):
    try:
        return [float(item) for value in values for item in value.split(",") if item.strip()]
    except ValueError as error:
        raise EstimateError(f"bad Liberty number: {error}") from None


def interpolate(points, values, x):
    if len(points) != len(values) or not points:
        raise EstimateError("Liberty table and index differ in length")
    if len(points) == 1:
        return values[0]
    index = max(1, min(len(points) - 1, next((i for i, p in enumerate(points) if p >= x), len(points) - 1)))
    x0, x1 = points[index - 1], points[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (x - x0) / (x1 - x0)


def table_energy(group, slew):
    _, _, attributes, _ = group
    index_1 = numbers(attributes.get("index_1", []))
    rows = [numbers([row]) for row in attributes.get("values", [])]
    if not rows or not index_1:
        raise EstimateError("Liberty power table without index or values")
    if len(rows) == 1:
        return interpolate(index_1, rows[0], slew)
    return interpolate(index_1, [row[0] for row in rows], slew)


class Liberty:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise EstimateError(f"no Liberty file {path}")
        self.path = path
        self.text = path.read_text(errors="replace")
        head = re.match(r"\s*(?:/\*.*?\*/\s*)*library\s*\(", self.text, re.S)
        if not head:
            raise EstimateError(f"{path} is not a Liberty library")
        first_cell = re.search(r"\bcell\s*\(", self.text)
        header = self.text[:first_cell.start()] if first_cell else self.text
        self.leakage_w = unit_scale(self.attribute(header, "leakage_power_unit"),
                                    {"pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3, "w": 1.0})
        self.time_ns = unit_scale(self.attribute(header, "time_unit"),
                                  {"ps": 1e-3, "ns": 1.0, "us": 1e3})
        self.voltage_v = unit_scale(self.attribute(header, "voltage_unit"), {"mv": 1e-3, "v": 1.0})
        cap = re.search(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', header)
        if not cap or cap[2].lower() not in ("pf", "ff"):
            raise EstimateError(f"{path} has no capacitive_load_unit")
        cap_f = float(cap[1]) * (1e-12 if cap[2].lower() == "pf" else 1e-15)
        self.energy_j = cap_f * self.voltage_v ** 2
        self.vdd = float(self.attribute(header, "nom_voltage")) * self.voltage_v
        self.cells = {}

    @staticmethod
    def attribute(text, name):
        match = re.search(rf'\b{name}\s*:\s*"?([^";\n]+)"?\s*;', text)
        if not match:
            raise EstimateError(f"Liberty header has no {name}")
        return match[1]

    def cell(self, name):
        if name not in self.cells:
            match = re.search(rf'\bcell\s*\(\s*"?{re.escape(name)}"?\s*\)', self.text)
            if not match:
                raise EstimateError(f"cell {name} is not in {self.path.name}")
            attributes, groups = parse_group_body(iter(list(tokens(group_text(self.text, match.end()))) + ["}"]))
            self.cells[name] = (attributes, groups)
        return self.cells[name]

    def leakage(self, name):
        attributes, _ = self.cell(name)
        if "cell_leakage_power" not in attributes:
            raise EstimateError(f"cell {name} has no cell_leakage_power")
        return numbers([attributes["cell_leakage_power"]])[0] * self.leakage_w

    def pin_energy(self, name, pin):
        """Internal energy of one rise and one fall of an input pin, worst of its when states."""
        _, groups = self.cell(name)
        for group_name, arguments, _, body in groups:
            if group_name == "pin" and arguments and arguments[0] == pin:
                energies = []
                for power_name, _, _, tables in body:
                    if power_name != "internal_power":
                        continue
                    kinds = {table[0]: table for table in tables}
                    if "rise_power" not in kinds or "fall_power" not in kinds:
                        raise EstimateError(f"{name}/{pin} internal power lacks a rise or a fall")
                    slew = CLOCK_SLEW_NS / self.time_ns
                    energies.append(table_energy(kinds["rise_power"], slew) + table_energy(kinds["fall_power"], slew))
                if not energies:
                    raise EstimateError(f"{name}/{pin} has no internal power")
                return max(energies) * self.energy_j
        raise EstimateError(f"cell {name} has no pin {pin}")


# CELL LIST

CELL_NAME = re.compile(rf"^{LIB_PREFIX}\w+$")


def read_cells(path):
    """Cell counts and the clk-driven gate, from the list that flow/run.sh writes."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"no cell list {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise EstimateError(f"cell list {path} has no title line")
    counts, clock = {}, None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) == 4 and fields[0] == "clock" and CELL_NAME.match(fields[2]):
            if clock:
                raise EstimateError(f"{path}:{number}: a second clock line")
            clock = (fields[1], fields[2], fields[3])
        elif len(fields) == 2 and CELL_NAME.match(fields[0]) and fields[1].isdigit() and int(fields[1]) > 0:
            if fields[0] in counts:
                raise EstimateError(f"{path}:{number}: {fields[0]} listed twice")
            counts[fields[0]] = int(fields[1])
        else:
            raise EstimateError(f"{path}:{number}: unreadable line {line!r}")
    if not counts:
        raise EstimateError(f"cell list {path} has no cells")
    if not clock:
        raise EstimateError(f"cell list {path} names no gate on clk")
    if clock[1] not in counts:
        raise EstimateError(f"cell list {path} does not count its clock gate {clock[1]}")
    return counts, clock


# ESTIMATE

def estimate(counts, clock, liberty, vdd, frequency=CLOCK_HZ):
    """Leakage of every cell, and the internal energy of the one gate input on clk, which
    alone toggles while the clock is held. The pin's own capacitance is charged by
    the clock driver, outside the macro's vdd, and is left out."""
    leakage_w = sum(count * liberty.leakage(kind) for kind, count in counts.items())
    _, kind, pin = clock
    clock_j = liberty.pin_energy(kind, pin)
    leak_ua = leakage_w / liberty.vdd * 1e6
    # switched charge scales with the supply, from the Liberty's voltage to the corner's
    clock_ua = clock_j * frequency / liberty.vdd * (vdd / liberty.vdd) * 1e6
    return {"seq_leak_ua": leak_ua, "seq_clock_ua": clock_ua, "seq_ua": leak_ua + clock_ua}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty estimate of the sequencer's sleep current")
    parser.add_argument("--process", default=os.environ.get("SIGNOFF_PROCESS") or None)
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD") or None)
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP") or None)
    parser.add_argument("--lib-dir", default=None, help="Liberty folder, default from PDK_ROOT")
    parser.add_argument("--liberty", default=None, help="a Liberty file, instead of the nearest corner")
    parser.add_argument("--cells", default=str(ROOT / "flow" / "mrf_seq_cells.txt"),
                        help="cell list of the routed sequencer")
    parser.add_argument("--frequency", type=float, default=CLOCK_HZ)
    args = parser.parse_args(argv)

    try:
        if args.liberty:
            library_path = Path(args.liberty)
        else:
            if args.process is None or args.vdd is None or args.temp is None:
                raise EstimateError("give the corner: SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP or arguments")
            if args.lib_dir is None:
                if "PDK_ROOT" not in os.environ:
                    raise EstimateError("PDK_ROOT is not set")
                args.lib_dir = Path(os.environ["PDK_ROOT"]) / LIB_SUBDIR
            library_path = nearest_library(args.lib_dir, args.process, float(args.vdd), float(args.temp))
        liberty = Liberty(library_path)
        vdd = float(args.vdd) if args.vdd is not None else liberty.vdd

        counts, clock = read_cells(args.cells)
        figures = estimate(counts, clock, liberty, vdd, args.frequency)
    except EstimateError as error:
        print(f"seq_share: {error}", file=sys.stderr)
        return 1

    if not all(math.isfinite(value) and value >= 0 for value in figures.values()):
        print(f"seq_share: implausible figures {figures}", file=sys.stderr)
        return 1
    print(f"* Liberty estimate from {library_path.name}, {sum(counts.values())} cells of the routed "
          f"netlist, clock held at {clock[0]}/{clock[2]}, {args.frequency / 1e6:.0f} MHz at {vdd:.2f} V")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
