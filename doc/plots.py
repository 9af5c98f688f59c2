#!/usr/bin/env python3
# Datasheet curves from the raw files and value tables of named signoff runs (make curves).

import argparse
import csv
import sys
from pathlib import Path

import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import waveforms as wave  # noqa: E402

SIZE = (6.4, 4.2)
DPI = 100


class PlotError(Exception):
    pass


def signal(vectors, name):
    if name not in vectors:
        raise PlotError(f"no vector {name} in the raw file")
    return vectors[name]


# SAME-PHASE WRITE AND READ

def write_read(raw, output, start_ns, stop_ns, title):
    vectors = wave.read_raw(raw)
    time = signal(vectors, "time") * 1e9
    keep = (time >= start_ns) & (time <= stop_ns)
    traces = [("v(clk_pin)", "clk"), ("v(wd_pin)", "wd pin"), ("v(ph_a)", "ph_a"),
              ("v(rwl_a3)", "rwl row 3"), ("v(xcol.xh.bl_a_top)", "half bitline"), ("v(rd_a)", "rd_a")]
    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(SIZE[0], 5.6))
    for axis, (name, label) in zip(axes, traces):
        axis.plot(time[keep], signal(vectors, name)[keep], linewidth=1.2)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_yticks([])
        axis.grid(True, axis="x", linewidth=0.3)
    wd = wave.crossings(time, signal(vectors, "v(wd_pin)"), signal(vectors, "v(wd_pin)").max() / 2,
                        rising=True, start=start_ns, stop=stop_ns)
    rd = wave.crossings(time, signal(vectors, "v(rd_a)"), signal(vectors, "v(rd_a)").max() / 2,
                        rising=True, start=start_ns, stop=stop_ns)
    if not wd or not rd:
        raise PlotError("wd or rd does not rise in the window")
    axes[0].set_title(f"{title}; dotted: wd pin and rd_a at half the supply", fontsize=9)
    for axis in axes:
        axis.axvline(wd[0], color="grey", linewidth=0.6, linestyle=":")
        axis.axvline(rd[0], color="grey", linewidth=0.6, linestyle=":")
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


# WAKE-UP

def wake(raw, output, title):
    vectors = wave.read_raw(raw)
    time = signal(vectors, "time") * 1e9
    sleep = signal(vectors, "v(sleep)")
    falls = wave.crossings(time, sleep, sleep.max() / 2, rising=False)
    if not falls:
        raise PlotError("sleep never falls")
    clock = signal(vectors, "v(clk)")
    edges = wave.crossings(time, clock, clock.max() / 2, rising=True, start=falls[0])
    if not edges:
        raise PlotError("no clk edge samples sleep low")
    sample = edges[0]
    start, stop = sample - 7.5, sample + 25
    keep = (time >= start) & (time <= stop)
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(SIZE[0], 5.0))
    axes[0].plot(time[keep], signal(vectors, "v(xdut.vvdd)")[keep], label="vvdd")
    axes[0].plot(time[keep], signal(vectors, "v(clk)")[keep], linewidth=0.5, color="grey", label="clk")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=7, loc="lower right")
    axes[1].plot(time[keep], -signal(vectors, "i(vsupply)")[keep] * 1e3, color="tab:red")
    axes[1].set_ylabel("supply mA")
    levels = [("v(sleep)", "sleep"), ("v(xdut.dis)", "dis"), ("v(xdut.en_n0)", "en_n0"),
              ("v(xdut.en_n1)", "en_n1"), ("v(xdut.en_n3)", "en_n2, en_n3"), ("v(xdut.run)", "run"),
              ("v(xdut.rel)", "rel"), ("v(ready)", "ready")]
    for index, (name, label) in enumerate(levels):
        trace = signal(vectors, name)[keep]
        axes[2].plot(time[keep], index * 1.2 + trace / max(trace.max(), 1e-3) * 0.9, linewidth=1)
    axes[2].set_yticks([index * 1.2 + 0.45 for index in range(len(levels))])
    axes[2].set_yticklabels([label for _, label in levels], fontsize=7)
    for axis in axes:
        axis.axvline(sample, color="grey", linewidth=0.6, linestyle=":")
        axis.grid(True, axis="x", linewidth=0.3)
    axes[0].set_title(title, fontsize=9)
    axes[-1].set_xlabel("time (ns); dotted: the edge that samples sleep low")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


# WRITE-TO-READ AGAINST SUPPLY

def values(table, row):
    path = Path(table)
    if not path.is_file():
        raise PlotError(f"{path}: no value table")
    points = []
    with path.open() as handle:
        for record in csv.DictReader(handle):
            if record.get("row") != row:
                continue
            where = record["where"].split()
            try:
                value = float(record["value"])
                vdd = float(where[1].split("=")[1]) if len(where) > 1 else None
            except (ValueError, IndexError, KeyError) as error:
                raise PlotError(f"{path}: garbled record {record}") from error
            points.append((where[0], vdd, value))
    if not points:
        raise PlotError(f"{path}: no {row} values")
    return points


def corner_supplies(configurations):
    supplies = {}
    for configuration in configurations:
        path = Path(configuration)
        if not path.is_file():
            raise PlotError(f"{path}: no configuration")
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            supplies[corner["name"]] = float(corner["vdd"])
    return supplies


def supply(tables, crossings, configurations, output, limit):
    supplies = corner_supplies(configurations)
    figure, axis = plt.subplots(figsize=SIZE)
    temps = {"tt": "27 C", "ss": "-40 C", "ff": "105 C"}
    for table in tables:
        points = sorted(values(table, "write_to_read"), key=lambda point: point[1])
        corner = points[0][0]
        axis.plot([point[1] for point in points], [point[2] for point in points], marker="o",
                  label=f"{corner}, {temps.get(corner, '')}")
    label = "crossings"
    for table in crossings:
        for corner, _, value in values(table, "write_to_read"):
            if corner not in supplies:
                raise PlotError(f"{table}: corner {corner} is in no configuration")
            vdd = supplies[corner]
            axis.scatter([vdd], [value], marker="x", color="black", s=18, label=label)
            label = None
            axis.annotate(corner, (vdd, value), fontsize=6, xytext=(3, 2), textcoords="offset points")
    axis.axhline(limit, color="red", linewidth=0.8, linestyle="--", label=f"limit {limit} ns at ss")
    axis.set_xlabel("vdd (V)")
    axis.set_ylabel("write data to rd (ns)")
    axis.set_xticks([1.7, 1.8, 1.9])
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("write-read")
    one.add_argument("raw")
    one.add_argument("output")
    one.add_argument("--start-ns", type=float, default=7.3)
    one.add_argument("--stop-ns", type=float, default=10.5)
    one.add_argument("--title", default="Same-phase write and read")
    two = commands.add_parser("wake")
    two.add_argument("raw")
    two.add_argument("output")
    two.add_argument("--title", default="Wake-up")
    three = commands.add_parser("supply")
    three.add_argument("output")
    three.add_argument("--table", action="append", default=[])
    three.add_argument("--crossings", action="append", default=[])
    three.add_argument("--corners-from", action="append", default=[])
    three.add_argument("--limit", type=float, default=2.0)
    arguments = parser.parse_args()
    try:
        if arguments.command == "write-read":
            write_read(arguments.raw, arguments.output, arguments.start_ns, arguments.stop_ns, arguments.title)
        elif arguments.command == "wake":
            wake(arguments.raw, arguments.output, arguments.title)
        else:
            if not arguments.table:
                raise PlotError("no value table")
            supply(arguments.table, arguments.crossings, arguments.corners_from, arguments.output,
                   arguments.limit)
    except (PlotError, wave.WaveformError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
