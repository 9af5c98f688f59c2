#!/usr/bin/env python3
"""Figures of the sleep bench: idd_ua and its settling, errors, hold_errors, wake_ns, and the inrush of each wake step."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import array_model as model  # noqa: E402
import pattern_post as post  # noqa: E402
import waveforms as wave  # noqa: E402

HOLD_NS = 4.8  # rd of the last reads must hold until rel falls, 5 ns after the edge that samples sleep
PLATES = tuple(f"i(@c.xdut.xhdr.xc{plate}.c1[i])" for plate in range(2))


def edge(cycle, tclk_ns):
    return (model.FIRST_EDGE_NS + (cycle + model.WAKE_CYCLES) * tclk_ns) * 1e-9


def hold_errors(vectors, phases, vdd, tclk_ns, wrong):
    """Wrong rd bits of the reads before sleep, in their phase and again just before rel falls."""
    when = edge(model.SLEEP_CYCLE, tclk_ns) + HOLD_NS * 1e-9
    wrong = sum(len(columns) for phase, columns in zip(phases, wrong) if phase.cycle <= model.SLEEP_CYCLE)
    for port in model.PORTS:
        last = [phase for phase in phases if phase.port == port and phase.cycle <= model.SLEEP_CYCLE][-1]
        bits = post.sample_bits(vectors, last, when, vdd)
        wrong += sum(bit != want for bit, want in zip(bits, last.expected))
    return wrong


def wake_time(vectors, phases, vdd, tclk_ns, wrong):
    """From the edge that samples sleep low to the first read's last rd bit settling, if that read is right."""
    time = vectors["time"]
    first = next(index for index, phase in enumerate(phases) if phase.cycle > model.WAKE_CYCLE)
    if wrong[first]:
        return float("nan")
    phase = phases[first]
    start = post.phase_edge(phase, tclk_ns)
    settled = [start]
    for column, want in enumerate(phase.expected):
        signal = wave.vector(vectors, f"rd_{phase.port}{column}")
        found = wave.crossings(time, signal, vdd / 2, bool(want), start - tclk_ns * 1e-9, start + tclk_ns / 2 * 1e-9)
        if found:
            settled.append(found[-1])
    return (max(settled) - edge(model.WAKE_CYCLE, tclk_ns)) * 1e9


def sequencer_share():
    """The sequencer's own sleep current, a Liberty estimate, since co-simulated logic draws none."""
    done = subprocess.run([sys.executable, str(Path(__file__).with_name("seq_share.py"))], capture_output=True, text=True)
    found = re.search(r"(?m)^seq_ua = (\S+)$", done.stdout)
    if done.returncode or not found:
        raise wave.WaveformError(f"seq_share.py failed: {done.stdout[-500:]}{done.stderr[-500:]}")
    return float(found[1])


def sleep_windows(tclk_ns):
    """Two whole clock cycles with clk running, each from a quarter period before a rising edge.

    They end a cycle before the wake edge. The cycle in which sleep falls is left out, because the breakpoints
    of that edge moved the reading of the clock edges' charge by about 3 nA."""
    wake = edge(model.WAKE_CYCLE, tclk_ns)
    period = tclk_ns * 1e-9
    late = (wake - 2.25 * period, wake - 1.25 * period)
    return (late[0] - period, late[1] - period), late


def wake_steps(vectors, tclk_ns):
    """Peak supply current of each wake step, and the peaks of its two parts.

    The header's part charges its own decoupling. The periphery's part is the rest of the supply current:
    what passes the header into vvdd beyond the decoupling, and what the other blocks draw from vdd directly."""
    time = vectors["time"]
    current = -wave.vector(vectors, "i(vsupply)")
    header = sum(wave.vector(vectors, name) for name in PLATES)
    periphery = current - header
    wake = edge(model.WAKE_CYCLE, tclk_ns)
    figures = {}
    for step in range(model.WAKE_CYCLES):
        start, stop = wake + step * tclk_ns * 1e-9, wake + (step + 1) * tclk_ns * 1e-9
        figures[f"inrush{step}_ma"] = wave.peak(time, current, start, stop) * 1e3
        figures[f"header{step}_ma"] = wave.peak(time, header, start, stop) * 1e3
        figures[f"periphery{step}_ma"] = wave.peak(time, periphery, start, stop) * 1e3
    figures["inrush_ma"] = max(figures[f"inrush{step}_ma"] for step in range(model.WAKE_CYCLES))
    return figures


def measure(vectors, vdd, tclk_ns, sequencer_ua, phases=None):
    phases = phases or model.sleep_pattern()
    time = vectors["time"]
    current = -wave.vector(vectors, "i(vsupply)")
    early, late = (wave.average(time, current, *window) for window in sleep_windows(tclk_ns))
    if not late > 0:
        raise wave.WaveformError(f"sleep current of {late * 1e6:.4g} uA, not a current drawn from vdd")
    wrong = post.read_errors(vectors, phases, vdd, tclk_ns)
    after = [columns for phase, columns in zip(phases, wrong) if phase.cycle > model.WAKE_CYCLE]
    return {
        "idd_ua": late * 1e6 + sequencer_ua,
        "idd_transistors_ua": late * 1e6,
        "idd_early_ua": early * 1e6,
        "settle_pct": abs(early - late) / late * 100,
        "seq_ua": sequencer_ua,
        "errors": sum(len(columns) for columns in after),
        "hold_errors": hold_errors(vectors, phases, vdd, tclk_ns, wrong),
        "wake_ns": wake_time(vectors, phases, vdd, tclk_ns, wrong),
        **wake_steps(vectors, tclk_ns),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    tclk_ns = float(os.environ.get("SIGNOFF_TCLK_NS", "5.0"))
    figures = measure(wave.read_raw(folder / "sleep.raw"), vdd, tclk_ns, sequencer_share())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
