import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import characterise  # noqa: E402
import stages  # noqa: E402
from synthetic import write_raw  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
VDD = 1.8


# EDGES OF A KNOWN DELAY
# a rises through 0.9 V at 1.05 ns, b at 1.30 ns, c falls through it at 0.65 ns

EDGES = {
    "time": np.array([0.0, 0.6, 0.7, 1.0, 1.1, 1.25, 1.35, 3.0]) * 1e-9,
    "v(a)": np.array([0.0, 0.0, 0.0, 0.0, VDD, VDD, VDD, VDD]),
    "v(b)": np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, VDD, VDD]),
    "v(c)": np.array([VDD, VDD, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]),
}


@pytest.fixture
def edges(tmp_path):
    path = tmp_path / "edges.raw"
    write_raw(path, EDGES, binary=False)
    return path


def test_known_delay(edges):
    vectors = stages.load(edges)
    assert stages.delay_ns(vectors, "a", "b", VDD, True, True) == pytest.approx(0.25, abs=1e-3)


def test_delay_sign_follows_the_edge_order(edges):
    vectors = stages.load(edges)
    assert stages.delay_ns(vectors, "b", "a", VDD, True, True) == pytest.approx(-0.25, abs=1e-3)
    assert stages.delay_ns(vectors, "a", "c", VDD, True, False) == pytest.approx(-0.40, abs=1e-3)
    assert stages.delay_ns(vectors, "c", "a", VDD, False, True) == pytest.approx(0.40, abs=1e-3)


def test_wrong_edge_fails(edges):
    vectors = stages.load(edges)
    with pytest.raises(stages.StageError):
        stages.delay_ns(vectors, "a", "c", VDD, True, True)
    with pytest.raises(stages.StageError):
        stages.delay_ns(vectors, "a", "b", VDD, True, True, after_ns=2.0)


def test_transition_of_a_ramp(edges):
    vectors = stages.load(edges)
    assert stages.transition_ns(vectors, "a", VDD, True) == pytest.approx(0.10, abs=1e-3)
    assert stages.transition_ns(vectors, "c", VDD, False) == pytest.approx(0.10, abs=1e-3)


def test_missing_or_garbled_raw_fails(edges, tmp_path):
    with pytest.raises(stages.StageError):
        stages.load(tmp_path / "missing.raw")
    text = edges.read_text().splitlines()
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("\n".join(text[:-6] + ["garbage"]) + "\n")
    with pytest.raises(stages.StageError):
        stages.load(garbled)


# READ STACK
# The bypass delay runs from the later of rwl and wwl, whichever that is.

def ramp(time, at_ns, rising=True, edge_ns=0.1):
    share = np.clip((time / 1e-9 - at_ns) / edge_ns + 0.5, 0.0, 1.0)
    return VDD * (share if rising else 1 - share)


def stack_vectors(rwl_ns, wwl_ns, fall_ns):
    time = np.linspace(0, 14e-9, 14001)
    close = 12.0
    return {
        "time": time,
        "v(rwl)": ramp(time, rwl_ns) - ramp(time, close) + 0.0,
        "v(wwl)": ramp(time, wwl_ns) - ramp(time, close),
        "v(pch_n)": ramp(time, 1.0) - ramp(time, close + 0.2),
        "v(bl_bypass)": ramp(time, fall_ns, False, 0.4) + ramp(time, close + 0.5, True, 0.2),
        "v(bl_stored)": ramp(time, fall_ns + 0.1, False, 0.4) + ramp(time, close + 0.5, True, 0.2),
        "i(vcore)": np.full_like(time, -1e-4),
    }


@pytest.mark.parametrize("rwl_ns, wwl_ns", [(1.8, 1.6), (1.6, 1.8)])
def test_bypass_from_the_later_wordline(rwl_ns, wwl_ns):
    figures = stages.stack(stack_vectors(rwl_ns, wwl_ns, 2.1), VDD, 12.0)
    assert figures["bypass_ns"] == pytest.approx(0.3, abs=2e-3)
    assert figures["stored_ns"] == pytest.approx(2.2 - rwl_ns, abs=2e-3)
    assert figures["bitline_slew_ns"] == pytest.approx(0.4, abs=2e-3)


def test_stack_fails_when_the_bitline_never_falls():
    vectors = stack_vectors(1.6, 1.6, 2.1)
    vectors["v(bl_bypass)"] = np.full_like(vectors["time"], VDD)
    with pytest.raises(stages.StageError):
        stages.stack(vectors, VDD, 12.0)


# MODEL EQUATIONS
# write-to-read from the later of the data and the wordline

def parameters(data_ns, phase_ns):
    return {"t_data_ns": data_ns, "t_phase_a_ns": phase_ns, "t_wordline_ns": 0.2,
            "t_bypass_ns": 0.3, "t_latch_ns": 0.25}


def test_write_to_read_wordline_last():
    assert stages.write_to_read_ns(parameters(0.3, 0.7), 0.2) == pytest.approx(0.7 + 0.2 + 0.3 + 0.25 - 0.2)


def test_write_to_read_data_last():
    assert stages.write_to_read_ns(parameters(0.9, 0.7), 0.2) == pytest.approx(0.9 + 0.3 + 0.25)


# PRINTED FIGURES

def test_printed_figure():
    assert characterise.printed("x = 1\ndelay_ns = 1.2502\n", "delay_ns") == pytest.approx(1.2502)


def test_printed_figure_twice_or_missing_or_garbled_fails():
    with pytest.raises(characterise.BenchError):
        characterise.printed((CASES / "wtr_twice.log").read_text(), "delay_ns")
    with pytest.raises(characterise.BenchError):
        characterise.printed((CASES / "wtr_garbled.log").read_text(), "delay_ns")
    with pytest.raises(characterise.BenchError):
        characterise.printed("errors = 0\n", "delay_ns")
