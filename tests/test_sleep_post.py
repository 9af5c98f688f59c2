import numpy as np
import pytest

from synthetic import Macro, model, post

import sleep_post
import waveforms as wave

VDD = 1.9
TCLK = 5.0


def macro(steps=(5.0, 7.0, 4.0), sleep_ua=(1.2, 1.0), first_read_ns=1.5):
    phases = model.sleep_pattern()
    built = Macro(phases, vdd=VDD, rd_delay_ns=first_read_ns)
    time = built.time
    current = np.full_like(time, 2e-3)
    wake = sleep_post.edge(model.WAKE_CYCLE, TCLK)
    asleep = (time > sleep_post.edge(model.SLEEP_CYCLE + 2, TCLK)) & (time < wake)
    current[asleep] = sleep_ua[0] * 1e-6
    current[asleep & (time > wake - 7.5e-9)] = sleep_ua[1] * 1e-6
    current[(time >= wake) & (time < wake + 3 * TCLK * 1e-9)] = 0.5e-3
    for step, peak_ma in enumerate(steps):
        spike = np.abs(time - (wake + (step * TCLK + 1) * 1e-9)) < 0.05e-9
        current[spike] = peak_ma * 1e-3
    built.vectors["i(vsupply)"] = -current
    return phases, built


def test_known_sleep():
    phases, built = macro()
    figures = sleep_post.measure(built.vectors, VDD, TCLK, 0.5, phases)
    assert figures["idd_ua"] == pytest.approx(1.0 + 0.5, abs=0.01)
    assert figures["idd_early_ua"] == pytest.approx(1.2, abs=0.01)
    assert figures["settle_pct"] == pytest.approx(20, abs=0.5)
    assert figures["errors"] == 0
    assert figures["hold_errors"] == 0
    assert figures["wake_ns"] == pytest.approx(3 * TCLK + 1.5, abs=0.05)
    assert figures["inrush_ma"] == pytest.approx(7.0, abs=0.01)
    assert (figures["inrush0_ma"], figures["inrush1_ma"], figures["inrush2_ma"]) == pytest.approx((5.0, 7.0, 4.0), abs=0.01)


def test_inrush_takes_the_worst_step_in_either_order():
    for steps in ((9.0, 3.0, 2.0), (2.0, 3.0, 9.0)):
        phases, built = macro(steps)
        assert sleep_post.measure(built.vectors, VDD, TCLK, 0.0, phases)["inrush_ma"] == pytest.approx(9.0, abs=0.01)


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
