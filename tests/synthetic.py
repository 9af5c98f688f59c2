"""Ideal waveforms of the whole macro, built from the reference model, for testing the measurements."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import array_model as model  # noqa: E402
import pattern_post as post  # noqa: E402

STEP_NS = 0.01


def ramp(time, start, level_before, level_after, edge=80e-12):
    """A signal that moves linearly from one level to another, starting at start."""
    return np.clip((time - start) / edge, 0, 1) * (level_after - level_before) + level_before


class Macro:
    """Waveforms an ideal macro would give: rd valid rd_delay after its phase edge, wordlines at wordline_delay."""

    def __init__(self, phases, vdd=1.8, tclk_ns=5.0, rd_delay_ns=1.5, wordline_ns=0.8, data_ns=0.3,
                 supply_ma=2.0, drop_mv=50.0, stop_ns=None):
        self.phases, self.vdd, self.tclk_ns = phases, vdd, tclk_ns
        last = post.phase_edge(phases[-1], tclk_ns) * 1e9 + tclk_ns
        self.time = np.arange(0, (stop_ns or last) + STEP_NS / 2, STEP_NS) * 1e-9
        self.vectors = {"time": self.time}
        self.vectors["i(vsupply)"] = np.full_like(self.time, -supply_ma * 1e-3)
        self.vectors["v(xdut.vvdd)"] = np.full_like(self.time, vdd - drop_mv * 1e-3)
        for port in model.PORTS:
            own = [phase for phase in phases if phase.port == port]
            for column in range(model.COLUMNS):
                signal = np.zeros_like(self.time)
                for phase in own:
                    start = post.phase_edge(phase, tclk_ns) + rd_delay_ns * 1e-9
                    signal = np.where(self.time >= start, phase.expected[column] * vdd, signal)
                self.vectors[f"v(rd_{port}{column})"] = signal
            for kind in ("rwl", "wwl", "wdl", "wdl_n", "wwl_n", "wen", "reb"):
                for index in range(16):
                    self.vectors[f"v(xdut.{self.line(kind, port, index)})"] = np.zeros_like(self.time)
            for phase in own:
                start = post.phase_edge(phase, tclk_ns)
                for row in phase.read_rows:
                    self.pulse(f"rwl_{port}{row}", start + wordline_ns * 1e-9, tclk_ns / 2 - wordline_ns - 0.2)
                for column in phase.write_columns:
                    self.pulse(f"wwl_{port}{column}", start + wordline_ns * 1e-9, tclk_ns / 2 - wordline_ns - 0.2)
        self.data_ns = data_ns

    @staticmethod
    def line(kind, port, index):
        return {"wdl_n": f"wdl_{port}_n{index}", "wwl_n": f"wwl_{port}_n{index}"}.get(kind, f"{kind}_{port}{index}")

    def pulse(self, name, start, width_ns):
        key = f"v(xdut.{name})"
        high = (self.time >= start) & (self.time < start + width_ns * 1e-9)
        self.vectors[key] = np.maximum(self.vectors[key], np.where(high, self.vdd, 0.0))

    def step(self, name, when, level):
        """Move a setup line to level (0 or 1) at when, with an 80 ps edge."""
        key = f"v(xdut.{name})"
        before = self.vectors[key]
        after = ramp(self.time, when, 0, 1) * (level * self.vdd - before) + before
        self.vectors[key] = np.where(self.time >= when, after, before)


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names])
    if binary:
        Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        body = "".join(f" {index}\t" + "\n\t".join(f"{value:.12e}" for value in row) + "\n" for index, row in enumerate(table))
        Path(path).write_text("\n".join(lines) + "\nValues:\n" + body)
