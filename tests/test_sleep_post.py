import numpy as np
import pytest

from synthetic import Macro, model, write_raw

import sleep_post
import waveforms as wave

VDD = 1.9
TCLK = 5.0
PLATE_MA = 0.2  # each decoupling plate's current through the wake steps, outside its own peak


def macro(steps=(5.0, 7.0, 4.0), header=(3.0, 1.0, 0.6), sleep_ua=(1.2, 1.0), first_read_ns=1.5):
    phases = model.sleep_pattern()
    built = Macro(phases, vdd=VDD, rd_delay_ns=first_read_ns)
    time = built.time
    current = np.full_like(time, 2e-3)
    plate = np.zeros_like(time)
    wake = sleep_post.edge(model.WAKE_CYCLE, TCLK)
    early, late = sleep_post.sleep_windows(TCLK)
    asleep = (time > sleep_post.edge(model.ASLEEP_CYCLE, TCLK) + 1e-9) & (time < wake)
    current[asleep] = sleep_ua[0] * 1e-6
    current[asleep & (time >= late[0])] = sleep_ua[1] * 1e-6
    waking = (time >= wake) & (time < wake + 3 * TCLK * 1e-9)
    current[waking] = 0.5e-3
    plate[waking] = PLATE_MA * 1e-3
    for step, (peak_ma, header_ma) in enumerate(zip(steps, header)):
        start = wake + step * TCLK * 1e-9
        current[np.abs(time - (start + 1e-9)) < 0.05e-9] = peak_ma * 1e-3
        plate[np.abs(time - (start + 3e-9)) < 0.05e-9] = header_ma / 2 * 1e-3
    built.vectors["i(vsupply)"] = -current
    for name in sleep_post.PLATES:
        built.vectors[name] = plate.copy()
    return phases, built


def test_known_sleep():
    phases, built = macro()
    figures = sleep_post.measure(built.vectors, VDD, TCLK, 0.5, phases)
    assert figures["idd_ua"] == pytest.approx(1.0 + 0.5, abs=0.01)
    assert figures["idd_transistors_ua"] == pytest.approx(1.0, abs=0.01)
    assert figures["idd_early_ua"] == pytest.approx(1.2, abs=0.01)
    assert figures["settle_pct"] == pytest.approx(20, abs=0.5)
    assert figures["errors"] == 0
    assert figures["hold_errors"] == 0
    assert figures["wake_ns"] == pytest.approx(3 * TCLK + 1.5, abs=0.05)
    assert figures["inrush_ma"] == pytest.approx(7.0, abs=0.01)
    assert [figures[f"inrush{step}_ma"] for step in range(3)] == pytest.approx([5.0, 7.0, 4.0], abs=0.01)


def test_known_split_of_each_wake_step():
    phases, built = macro()
    figures = sleep_post.measure(built.vectors, VDD, TCLK, 0.0, phases)
    assert [figures[f"header{step}_ma"] for step in range(3)] == pytest.approx([3.0, 1.0, 0.6], abs=0.01)
    periphery = [peak - 2 * PLATE_MA for peak in (5.0, 7.0, 4.0)]
    assert [figures[f"periphery{step}_ma"] for step in range(3)] == pytest.approx(periphery, abs=0.01)


def test_inrush_takes_the_worst_step_in_either_order():
    for steps in ((9.0, 3.0, 2.0), (2.0, 3.0, 9.0)):
        phases, built = macro(steps)
        assert sleep_post.measure(built.vectors, VDD, TCLK, 0.0, phases)["inrush_ma"] == pytest.approx(9.0, abs=0.01)


def test_settling_in_either_direction():
    falling = sleep_post.measure(macro(sleep_ua=(1.2, 1.0))[1].vectors, VDD, TCLK, 0.0)
    rising = sleep_post.measure(macro(sleep_ua=(1.0, 1.2))[1].vectors, VDD, TCLK, 0.0)
    assert falling["settle_pct"] == pytest.approx(20.0, abs=0.5)
    assert rising["settle_pct"] == pytest.approx(100 * 0.2 / 1.2, abs=0.5)
    assert rising["idd_ua"] == pytest.approx(1.2, abs=0.01)


def test_windows_are_whole_cycles_before_the_wake_edge():
    early, late = sleep_post.sleep_windows(TCLK)
    wake = sleep_post.edge(model.WAKE_CYCLE, TCLK)
    assert late[1] - late[0] == pytest.approx(TCLK * 1e-9)
    assert early[1] == pytest.approx(late[0])
    assert wake - late[1] == pytest.approx(TCLK * 1.25e-9)
    assert early[0] > sleep_post.edge(model.WAKE_CYCLE - model.CLOCKED_CYCLES, TCLK)


def test_slow_first_read_moves_wake_time():
    phases, fast = macro(first_read_ns=1.0)
    _, slow = macro(first_read_ns=2.0)
    difference = sleep_post.measure(slow.vectors, VDD, TCLK, 0, phases)["wake_ns"] - \
        sleep_post.measure(fast.vectors, VDD, TCLK, 0, phases)["wake_ns"]
    assert difference == pytest.approx(1.0, abs=0.05)


def test_lost_bit_and_early_clear():
    phases, built = macro()
    time = built.time
    wake = sleep_post.edge(model.WAKE_CYCLE, TCLK)
    built.vectors["v(rd_a3)"] = np.where(time > wake, 0.0, built.vectors["v(rd_a3)"])
    built.vectors["v(rd_b2)"] = np.where((time > sleep_post.edge(model.SLEEP_CYCLE, TCLK) + 3e-9) & (time < wake),
                                         0.0, built.vectors["v(rd_b2)"])
    figures = sleep_post.measure(built.vectors, VDD, TCLK, 0, phases)
    assert figures["errors"] >= 1
    assert figures["hold_errors"] == 1
    assert np.isnan(figures["wake_ns"])


def test_missing_current_fails():
    phases, built = macro()
    del built.vectors["i(vsupply)"]
    with pytest.raises(wave.WaveformError):
        sleep_post.measure(built.vectors, VDD, TCLK, 0, phases)


def test_missing_plate_current_fails():
    phases, built = macro()
    del built.vectors[sleep_post.PLATES[1]]
    with pytest.raises(wave.WaveformError):
        sleep_post.measure(built.vectors, VDD, TCLK, 0, phases)


def test_supply_current_of_the_wrong_sign_fails():
    phases, built = macro()
    built.vectors["i(vsupply)"] = -built.vectors["i(vsupply)"]
    with pytest.raises(wave.WaveformError):
        sleep_post.measure(built.vectors, VDD, TCLK, 0, phases)


def test_raw_file_cut_short_fails(tmp_path):
    phases, built = macro()
    path = tmp_path / "sleep.raw"
    write_raw(path, {name: built.vectors[name] for name in ("time", "i(vsupply)")})
    path.write_bytes(path.read_bytes()[:-4096])
    with pytest.raises(wave.WaveformError):
        wave.read_raw(path)


def test_clock_stops_between_entry_and_the_clocked_cycles():
    last = model.WAKE_CYCLE + model.WAKE_CYCLES + 1
    cycles = model.clock_cycles(last)
    assert cycles[0] == -model.WAKE_CYCLES
    assert model.ASLEEP_CYCLE in cycles and model.ASLEEP_CYCLE + 1 not in cycles
    restart = model.WAKE_CYCLE - model.CLOCKED_CYCLES
    assert restart - 1 not in cycles and restart in cycles
    assert cycles[-1] == last
    assert len(cycles) == (model.ASLEEP_CYCLE + model.WAKE_CYCLES + 1) + (last - restart + 1)
