import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import waveforms as wave  # noqa: E402

NS = 1e-9

# ACTIVITY OF A PHASE
# A read phase reads one row with half its columns set, a write phase writes a whole row.
READ_COLUMNS_SET = 8
WRITE_COLUMNS = 16

CELLS = 256
LATCHES = 32


class StageError(Exception):
    pass


def load(path):
    try:
        vectors = wave.read_raw(path)
    except (wave.WaveformError, ValueError) as error:
        raise StageError(f"{path}: {error}") from None
    if "time" not in vectors:
        raise StageError(f"{path}: no time vector, not a transient")
    return vectors


def signal(vectors, name):
    try:
        return wave.vector(vectors, name)
    except wave.WaveformError as error:
        raise StageError(str(error)) from None


def covers(vectors, stop_ns):
    end = vectors["time"][-1]
    if end < stop_ns * NS * (1 - 1e-6):
        raise StageError(f"the run stops at {end / NS:.3f} ns, short of {stop_ns:.3f} ns")


def edge(vectors, name, vdd, rising, after_ns=0.0, share=0.5):
    """First time in seconds after after_ns at which name crosses share of vdd in one direction."""
    found = wave.crossings(vectors["time"], signal(vectors, name), share * vdd, rising, start=after_ns * NS)
    if not found:
        way = "rises" if rising else "falls"
        raise StageError(f"{name} never {way} through {share:.0%} of the supply after {after_ns:.3f} ns")
    return found[0]


def delay_ns(vectors, trigger, target, vdd, trigger_rising, target_rising, after_ns=0.0):
    """From the trigger's edge to the target's, both the first after after_ns at half the supply."""
    start = edge(vectors, trigger, vdd, trigger_rising, after_ns)
    return (edge(vectors, target, vdd, target_rising, after_ns) - start) / NS


def transition_ns(vectors, name, vdd, rising, after_ns=0.0):
    """The 20 to 80 % time of an edge, stretched to the whole swing of a linear ramp."""
    low = edge(vectors, name, vdd, rising, after_ns, 0.2 if rising else 0.8)
    high = edge(vectors, name, vdd, rising, after_ns, 0.8 if rising else 0.2)
    return (high - low) / 0.6 / NS


def drawn_ma(vectors, source, start_ns, stop_ns):
    """Peak current drawn from a voltage source, in mA."""
    try:
        return 1e3 * wave.peak(vectors["time"], -signal(vectors, source), start_ns * NS, stop_ns * NS)
    except wave.WaveformError as error:
        raise StageError(str(error)) from None


def mean_ua(vectors, source, start_ns, stop_ns):
    try:
        return 1e6 * wave.average(vectors["time"], -signal(vectors, source), start_ns * NS, stop_ns * NS)
    except wave.WaveformError as error:
        raise StageError(str(error)) from None


def energy_pj(vectors, source, vdd, start_ns, stop_ns):
    """Energy drawn from a voltage source at vdd over the window."""
    return mean_ua(vectors, source, start_ns, stop_ns) * 1e-6 * vdd * (stop_ns - start_ns) * NS / 1e-12


# BLOCKS
# Each takes the vectors of its deck in model/decks and returns its figures.

def phase(vectors, vdd):
    covers(vectors, 14.5)
    return {
        "phase_a_ns": delay_ns(vectors, "clk_pin", "ph_a", vdd, True, True, 7.0),
        "phase_b_ns": delay_ns(vectors, "clk_pin", "ph_b", vdd, False, True, 9.5),
        "phase_end_ns": max(delay_ns(vectors, "clk_pin", "ph_a", vdd, False, False, 9.5),
                            delay_ns(vectors, "clk_pin", "ph_b", vdd, True, False, 12.0)),
        "precharge_off_ns": delay_ns(vectors, "clk_pin", "pch_a_n", vdd, True, True, 7.0),
        "reset_ns": delay_ns(vectors, "clk_pin", "rst_a", vdd, True, True, 7.0),
        "phase_slew_ns": transition_ns(vectors, "ph_a", vdd, True, 7.0),
        "precharge_slew_ns": transition_ns(vectors, "pch_a_n", vdd, True, 7.0),
        "reset_slew_ns": transition_ns(vectors, "rst_a", vdd, True, 7.0),
        "idle_pj": energy_pj(vectors, "i(vcore)", vdd, 7.5, 12.5) / 2,
    }


def drivers(vectors, vdd):
    covers(vectors, 5.0)
    data = [delay_ns(vectors, "wd_pin", "wd", vdd, True, True, 0.5),
            delay_ns(vectors, "wd_pin", "wd_n", vdd, True, False, 0.5),
            delay_ns(vectors, "wd_pin", "wd", vdd, False, False, 2.5),
            delay_ns(vectors, "wd_pin", "wd_n", vdd, False, True, 2.5),
            delay_ns(vectors, "we_pin", "wwl_n", vdd, True, False, 0.5),
            delay_ns(vectors, "we_pin", "wwl_n", vdd, False, True, 2.5)]
    enable = [delay_ns(vectors, "wd_pin", "re_in", vdd, True, True, 0.5),
              delay_ns(vectors, "wd_pin", "re_in", vdd, False, False, 2.5),
              delay_ns(vectors, "we_pin", "we_en", vdd, True, True, 0.5),
              delay_ns(vectors, "we_pin", "we_en", vdd, False, False, 2.5)]
    return {
        "data_ns": max(data),
        "enable_ns": max(enable),
        "data_pj": energy_pj(vectors, "i(vdata)", vdd, 0.5, 5.0) / 2,
        "select_pj": energy_pj(vectors, "i(vselect)", vdd, 0.5, 5.0) / 2,
        "enable_pj": energy_pj(vectors, "i(venable)", vdd, 0.5, 5.0) / 2,
    }


def wordline(vectors, vdd):
    covers(vectors, 5.0)
    return {
        "rwl_ns": delay_ns(vectors, "ph", "rwl", vdd, True, True, 0.5),
        "wwl_ns": delay_ns(vectors, "ph", "wwl", vdd, True, True, 0.5),
        "rwl_slew_ns": transition_ns(vectors, "rwl", vdd, True, 0.5),
        "wwl_slew_ns": transition_ns(vectors, "wwl", vdd, True, 0.5),
        "rwl_pj": energy_pj(vectors, "i(vrow)", vdd, 0.5, 5.0),
        "wwl_pj": energy_pj(vectors, "i(vcolumn)", vdd, 0.5, 5.0),
    }


# the half bitline of the drawn half column (row 3) and that of the other half (row 11)
STACK_BITLINES = ("bl_top", "bl_bottom")


def stack(vectors, vdd, bypass_ns=3.0, close_ns=12.0, stored_ns=14.0, stop_ns=17.0):
    covers(vectors, stop_ns)
    top, bottom = STACK_BITLINES
    open_bypass = max(edge(vectors, "rwl", vdd, True, bypass_ns), edge(vectors, "wwl", vdd, True, bypass_ns))
    open_stored = edge(vectors, "rwl", vdd, True, stored_ns)
    restore = edge(vectors, "pch_n", vdd, False, close_ns)
    bypass = {name: (edge(vectors, name, vdd, False, bypass_ns) - open_bypass) / NS for name in STACK_BITLINES}
    stored = {name: (edge(vectors, name, vdd, False, stored_ns) - open_stored) / NS for name in STACK_BITLINES}
    slower = max(STACK_BITLINES, key=lambda name: bypass[name])
    return {
        "bypass_ns": bypass[slower],
        "bypass_top_ns": bypass[top],
        "bypass_bottom_ns": bypass[bottom],
        "stored_ns": max(stored.values()),
        "stored_top_ns": stored[top],
        "stored_bottom_ns": stored[bottom],
        "bitline_slew_ns": transition_ns(vectors, slower, vdd, False, bypass_ns),
        "precharge_ns": (max(edge(vectors, name, vdd, True, close_ns, 0.9) for name in STACK_BITLINES)
                         - restore) / NS,
        "bitline_pj": energy_pj(vectors, "i(vcore)", vdd, close_ns, close_ns + 1.5) / 2,
    }


def bitline_fall(vectors, name, vdd, half_at_ns, lead_ns, tail_ns, points=120):
    """The fall of a half bitline as PWL pairs in seconds, moved so that it crosses half the
    supply at half_at_ns, from 98 % of the supply but at most lead_ns before that, to 2 % but
    at most tail_ns after it."""
    time = vectors["time"]
    line = signal(vectors, name)
    half = edge(vectors, name, vdd, False, 0.0, 0.5)
    start = max(edge(vectors, name, vdd, False, 0.0, 0.98), half - lead_ns * NS)
    found = wave.crossings(time, line, 0.02 * vdd, False, start=half)
    end = min(found[0] if found else math.inf, half + tail_ns * NS, time[-1])
    grid = np.linspace(start, end, points)
    level = np.interp(grid, time, line)
    return [(float(t - half + half_at_ns * NS), float(v)) for t, v in zip(grid, level)]


def latch(vectors, vdd):
    covers(vectors, 10.0)
    return {
        "latch_ns": delay_ns(vectors, "bl_top", "rd", vdd, False, True, 1.5),
        "latch_schematic_ns": delay_ns(vectors, "bl_top", "rd_schematic", vdd, False, True, 1.5),
        "latch_reset_ns": delay_ns(vectors, "rst", "rd", vdd, True, False, 4.5),
        "release_ns": delay_ns(vectors, "rel", "rd", vdd, False, False, 7.5),
        "latch_pj": energy_pj(vectors, "i(vcore)", vdd, 1.5, 7.5) + energy_pj(vectors, "i(vsupply)", vdd, 1.5, 7.5),
    }


def header(vectors, vdd, wake_ns=2.0, step_ns=5.0, entry_ns=22.0, stop_ns=60.0):
    covers(vectors, stop_ns)
    wake0 = edge(vectors, "dis", vdd, False) / NS
    peaks = [drawn_ma(vectors, "i(vsupply)", wake_ns + k * step_ns, wake_ns + (k + 1) * step_ns) for k in range(3)]
    charge_pc = mean_ua(vectors, "i(vsupply)", wake_ns, wake_ns + step_ns) * 1e-6 * step_ns * NS / 1e-12
    current = -signal(vectors, "i(vsupply)")
    half_peak = wave.crossings(vectors["time"], current, peaks[0] * 1e-3 / 2, True, start=wake_ns * NS)
    if not half_peak:
        raise StageError("the header current never reaches half its first peak")
    cell_ua = mean_ua(vectors, "i(vcell)", stop_ns - 10.0, stop_ns)
    latch_ua = mean_ua(vectors, "i(vlatch)", stop_ns - 10.0, stop_ns)
    header_ua = mean_ua(vectors, "i(vsupply)", stop_ns - 10.0, stop_ns)
    return {
        "segment_ns": half_peak[0] / NS - wake0,
        "segment_slow_ns": delay_ns(vectors, "en_n1", "xhdr.g1", vdd, False, False, wake_ns + 1.0),
        "vvdd_rise_ns": edge(vectors, "vvdd", vdd, True, wake_ns, 0.98) / NS - wake0,
        "vvdd_fall_ns": edge(vectors, "vvdd", vdd, False, entry_ns, 0.02) / NS - edge(vectors, "dis", vdd, True, entry_ns - 1.0) / NS,
        "inrush_wake0_ma": peaks[0],
        "inrush_wake1_ma": peaks[1],
        "inrush_wake2_ma": peaks[2],
        "inrush_ns": charge_pc / peaks[0],
        "sleep_ua": header_ua + CELLS * cell_ua + LATCHES * latch_ua,
    }


# MODEL PARAMETERS
# One equation a parameter, from the block figures above.

def parameters(figures, vdd):
    phase_, drivers_, wordline_, stack_, latch_, header_ = (
        figures[name] for name in ("phase", "drivers", "wordline", "stack", "latch", "header"))
    idle = phase_["idle_pj"]
    return {
        "t_phase_a_ns": phase_["phase_a_ns"],
        "t_phase_b_ns": phase_["phase_b_ns"],
        "t_phase_end_ns": phase_["phase_end_ns"],
        "t_reset_ns": phase_["reset_ns"],
        "t_data_ns": drivers_["data_ns"],
        "t_enable_ns": drivers_["enable_ns"],
        "t_wordline_ns": max(wordline_["rwl_ns"], wordline_["wwl_ns"]),
        "t_bypass_ns": stack_["bypass_ns"],
        "t_stored_ns": stack_["stored_ns"],
        "t_precharge_ns": stack_["precharge_ns"],
        "t_latch_ns": latch_["latch_ns"],
        "t_latch_reset_ns": latch_["latch_reset_ns"],
        "t_release_ns": latch_["release_ns"],
        "vdd_v": vdd,
        "t_segment_ns": header_["segment_ns"],
        "t_segment_slow_ns": header_["segment_slow_ns"],
        "t_vvdd_rise_ns": header_["vvdd_rise_ns"],
        "t_vvdd_fall_ns": header_["vvdd_fall_ns"],
        "t_inrush_ns": header_["inrush_ns"],
        "i_inrush_wake0_ma": header_["inrush_wake0_ma"],
        "i_inrush_wake1_ma": header_["inrush_wake1_ma"],
        "i_inrush_wake2_ma": header_["inrush_wake2_ma"],
        "e_idle_pj": idle,
        "e_read_pj": idle + drivers_["enable_pj"] + wordline_["rwl_pj"]
        + READ_COLUMNS_SET * (stack_["bitline_pj"] + latch_["latch_pj"]),
        "e_write_pj": idle + drivers_["data_pj"] + WRITE_COLUMNS * (drivers_["select_pj"] + wordline_["wwl_pj"]),
        "i_sleep_ua": header_["sleep_ua"],
    }


def write_to_read_ns(parameters_, launch_ns):
    """The model's write-to-read by its own equations: the later of data and wordline, then the bitline and latch."""
    data = launch_ns + parameters_["t_data_ns"]
    wordline_ = parameters_["t_phase_a_ns"] + parameters_["t_wordline_ns"]
    return max(data, wordline_) + parameters_["t_bypass_ns"] + parameters_["t_latch_ns"] - launch_ns
