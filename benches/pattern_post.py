#!/usr/bin/env python3
"""Figures of the pattern bench from its raw file: errors, cells_checked, power_mw, vvdd_drop_mv, setup_margin_ps."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import array_model as model  # noqa: E402
import waveforms as wave  # noqa: E402

SAMPLE_BEFORE_NS = 0.05  # rd is sampled this long before the end of a phase
BAND = 0.1  # data, enables and selects count as settled within 10 % of their rail
SETUP_LINES = {"wdl": "wdl_{p}{i}", "wdl_n": "wdl_{p}_n{i}", "wwl_n": "wwl_{p}_n{i}", "wen": "wen_{p}{i}", "reb": "reb_{p}{i}"}
WORDLINES = ("rwl_{p}{i}", "wwl_{p}{i}")


def phase_edge(phase, tclk_ns):
    """Start of a phase, in seconds."""
    half = tclk_ns / 2 if phase.port == "b" else 0
    return (model.FIRST_EDGE_NS + (phase.cycle + model.WAKE_CYCLES) * tclk_ns + half) * 1e-9


def sample_bits(vectors, phase, when, vdd):
    time = vectors["time"]
    return tuple(int(wave.value_at(time, wave.vector(vectors, f"rd_{phase.port}{column}"), when) > vdd / 2)
                 for column in range(model.COLUMNS))


def read_errors(vectors, phases, vdd, tclk_ns):
    """Wrong rd bits of every phase, at the end of the phase and at the end of the next one (rd must hold)."""
    wrong = []
    for phase in phases:
        start = phase_edge(phase, tclk_ns)
        ends = (start + (tclk_ns / 2 - SAMPLE_BEFORE_NS) * 1e-9, start + (tclk_ns - SAMPLE_BEFORE_NS) * 1e-9)
        columns = set()
        for when in ends:
            bits = sample_bits(vectors, phase, when, vdd)
            columns |= {column for column in range(model.COLUMNS) if bits[column] != phase.expected[column]}
        wrong.append(columns)
    return wrong


def count_checked(phases, wrong):
    checked = model.cell_checks(phases)
    return sum(1 for (row, column), reads in checked.items() if all(column not in wrong[index] for index in reads))


def setup_margin(vectors, phase, tclk_ns):
    """Time from the last data, enable or select line settling to the first wordline rising through 50 %.

    Lines are judged against vvdd, since they sit on it. None for a phase in which no wordline rises."""
    time = vectors["time"]
    vvdd = wave.vector(vectors, "xdut.vvdd")
    start = phase_edge(phase, tclk_ns)
    stop = start + (tclk_ns / 2 - SAMPLE_BEFORE_NS) * 1e-9
    rises = []
    for template in WORDLINES:
        for index in range(16):
            signal = wave.vector(vectors, "xdut." + template.format(p=phase.port, i=index))
            level = wave.value_at(time, vvdd, start + 0.5e-9) / 2
            rises += wave.crossings(time, signal, level, True, start, stop)[:1]
    if not rises:
        return None
    first_rise = min(rises)
    settled = [start]
    rail = np.maximum(vvdd, 1e-3)
    for template in SETUP_LINES.values():
        for index in range(16):
            ratio = wave.vector(vectors, "xdut." + template.format(p=phase.port, i=index)) / rail
            high = wave.value_at(time, ratio, stop) > 0.5
            low, top = (1 - BAND, float("inf")) if high else (-float("inf"), BAND)
            last = wave.last_outside(time, ratio, low, top, start, stop)
            if last is not None:
                settled.append(last)
    return first_rise - max(settled)


def measure(vectors, vdd, tclk_ns, phases=None):
    phases = phases or model.pattern()
    time = vectors["time"]
    wrong = read_errors(vectors, phases, vdd, tclk_ns)
    first = phase_edge(phases[0], tclk_ns)
    last = phase_edge(phases[-1], tclk_ns) + tclk_ns / 2 * 1e-9
    current = -wave.vector(vectors, "i(vsupply)")
    vvdd = wave.vector(vectors, "xdut.vvdd")
    window = (time >= first) & (time <= last)
    margins = [margin for margin in (setup_margin(vectors, phase, tclk_ns) for phase in phases) if margin is not None]
    if not margins:
        raise wave.WaveformError("no wordline rose in any phase")
    return {
        "errors": sum(len(columns) for columns in wrong),
        "cells_checked": count_checked(phases, wrong),
        "power_mw": wave.average(time, current, first, last) * vdd * 1e3,
        "vvdd_drop_mv": float(np.max(vdd - vvdd[window])) * 1e3,
        "setup_margin_ps": min(margins) * 1e12,
        "phases_wrong": sum(1 for columns in wrong if columns),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    tclk_ns = float(os.environ.get("SIGNOFF_TCLK_NS", "5.0"))
    figures = measure(wave.read_raw(folder / "pattern.raw"), vdd, tclk_ns)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
