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
# The bypass delay runs from the later of rwl and wwl, whichever that is, to the later of the
# two half bitlines, whichever that is.

def ramp(time, at_ns, rising=True, edge_ns=0.1):
    share = np.clip((time / 1e-9 - at_ns) / edge_ns + 0.5, 0.0, 1.0)
    return VDD * (share if rising else 1 - share)


def bitline(time, bypass_fall_ns, stored_fall_ns):
    return (ramp(time, bypass_fall_ns, False, 0.4) + ramp(time, 12.5, True, 0.2)
            - ramp(time, stored_fall_ns, True, 0.4))


def stack_vectors(rwl_ns, wwl_ns, top_ns, bottom_ns):
    """Phase 0 writes at 1.2 ns, phase 1 opens the wordlines at rwl_ns and wwl_ns and closes them at
    12 ns, phase 2 opens rwl at 14.2 ns; each bitline falls 0.3 ns later in phase 2 than in phase 1."""
    time = np.linspace(0, 17e-9, 17001)
    return {
        "time": time,
        "v(rwl)": ramp(time, rwl_ns) - ramp(time, 12.0) + ramp(time, 14.2),
        "v(wwl)": ramp(time, 1.2) - ramp(time, 2.0) + ramp(time, wwl_ns) - ramp(time, 12.0),
        "v(pch_n)": ramp(time, 3.1) - ramp(time, 12.2) + ramp(time, 14.1),
        "bl_top": bitline(time, top_ns, top_ns + 11.0 + 0.3),
        "bl_bottom": bitline(time, bottom_ns, bottom_ns + 11.0 + 0.3),
        "i(vcore)": np.full_like(time, -1e-4),
    }


@pytest.mark.parametrize("rwl_ns, wwl_ns", [(3.2, 3.15), (3.15, 3.2)])
@pytest.mark.parametrize("top_ns, bottom_ns", [(3.5, 3.45), (3.45, 3.5)])
def test_bypass_from_the_later_wordline_to_the_later_bitline(rwl_ns, wwl_ns, top_ns, bottom_ns):
    figures = stages.stack(stack_vectors(rwl_ns, wwl_ns, top_ns, bottom_ns), VDD)
    assert figures["bypass_ns"] == pytest.approx(0.3, abs=2e-3)
    assert figures["bypass_top_ns"] == pytest.approx(top_ns - 3.2, abs=2e-3)
    assert figures["bypass_bottom_ns"] == pytest.approx(bottom_ns - 3.2, abs=2e-3)
    assert figures["stored_ns"] == pytest.approx(max(top_ns, bottom_ns) + 11.3 - 14.2, abs=2e-3)
    assert figures["stored_top_ns"] == pytest.approx(top_ns + 11.3 - 14.2, abs=2e-3)
    assert figures["bitline_slew_ns"] == pytest.approx(0.4, abs=2e-3)


def test_slew_of_the_later_bitline():
    vectors = stack_vectors(3.2, 3.2, 3.5, 3.45)
    time = vectors["time"]
    vectors["bl_bottom"] = (ramp(time, 3.45, False, 0.2) + ramp(time, 12.5, True, 0.2)
                                   - ramp(time, 14.75, True, 0.2))
    assert stages.stack(vectors, VDD)["bitline_slew_ns"] == pytest.approx(0.4, abs=2e-3)
    vectors["bl_bottom"] = (ramp(time, 3.6, False, 0.2) + ramp(time, 12.5, True, 0.2)
                                   - ramp(time, 14.75, True, 0.2))
    figures = stages.stack(vectors, VDD)
    assert figures["bypass_ns"] == pytest.approx(0.4, abs=2e-3)
    assert figures["bitline_slew_ns"] == pytest.approx(0.2, abs=2e-3)


def test_stack_fails_when_a_bitline_never_falls():
    for name in stages.STACK_BITLINES:
        vectors = stack_vectors(3.2, 3.2, 3.5, 3.5)
        vectors[name] = np.full_like(vectors["time"], VDD)
        with pytest.raises(stages.StageError):
            stages.stack(vectors, VDD)


def test_stack_fails_on_a_short_run():
    vectors = stack_vectors(3.2, 3.2, 3.5, 3.5)
    short = vectors["time"] < 16e-9
    with pytest.raises(stages.StageError):
        stages.stack({name: values[short] for name, values in vectors.items()}, VDD)


# DRAWN HALF BITLINE
# Found by name where the layout matches its schematic, else as the net that the bypass data
# devices of all eight rows share, whichever terminal of each device it is on.

def test_drawn_bitline_by_name():
    assert characterise.drawn_bitline((CASES / "halfcol_named.spice").read_text()) == "bl_a_top"


def test_drawn_bitline_by_structure():
    assert characterise.drawn_bitline((CASES / "halfcol_unnamed.spice").read_text()) == "net_n3_04_13_65"


@pytest.mark.parametrize("case", ["halfcol_row_missing.spice", "halfcol_two_shared.spice", "no_halfcol.spice"])
def test_drawn_bitline_not_found_fails(case):
    with pytest.raises(characterise.BenchError):
        characterise.drawn_bitline((CASES / case).read_text())


def test_drawn_bitline_of_an_empty_netlist_fails():
    with pytest.raises(characterise.BenchError):
        characterise.drawn_bitline("")


# MODEL EQUATIONS
# write-to-read from the later of the data and the wordline

def parameters(data_ns, phase_ns):
    return {"t_data_ns": data_ns, "t_phase_a_ns": phase_ns, "t_wordline_ns": 0.2,
            "t_bypass_ns": 0.3, "t_latch_ns": 0.25}


def test_write_to_read_wordline_last():
    assert stages.write_to_read_ns(parameters(0.3, 0.7), 0.2) == pytest.approx(0.7 + 0.2 + 0.3 + 0.25 - 0.2)
    assert stages.write_to_read_ns(parameters(0.3, 0.7), 0.0) == pytest.approx(0.7 + 0.2 + 0.3 + 0.25)


def test_write_to_read_data_last():
    assert stages.write_to_read_ns(parameters(0.9, 0.7), 0.2) == pytest.approx(0.9 + 0.3 + 0.25)
    assert stages.write_to_read_ns(parameters(1.1, 0.7), 0.0) == pytest.approx(1.1 + 0.3 + 0.25)


# MODEL IN ICARUS
# On the wtr stimulus the model's write-to-read is its stage sum, whichever of data and wordline
# comes last, and the restore time of the precharge does not enter it.

MODEL = {"t_phase_a_ns": 0.64, "t_wordline_ns": 0.18, "t_bypass_ns": 0.23, "t_latch_ns": 0.29}


@pytest.mark.parametrize("data_ns", [0.33, 1.1])
@pytest.mark.parametrize("precharge_ns", [0.34, 0.45, 0.60])
def test_model_write_to_read_is_the_stage_sum(data_ns, precharge_ns, tmp_path):
    parameters_ = {**MODEL, "t_data_ns": data_ns, "t_precharge_ns": precharge_ns}
    wtr_ns, errors = characterise.run_model(parameters_, tmp_path)
    assert errors == 0
    assert wtr_ns == pytest.approx(stages.write_to_read_ns(parameters_, characterise.LAUNCH_NS), abs=2e-3)


def test_model_write_to_read_does_not_move_with_the_precharge(tmp_path):
    figures = []
    for precharge_ns in (0.34, 0.45, 0.60):
        folder = tmp_path / f"precharge_{precharge_ns}"
        folder.mkdir()
        figures.append(characterise.run_model({**MODEL, "t_data_ns": 0.33, "t_precharge_ns": precharge_ns}, folder)[0])
    assert max(figures) - min(figures) < 1e-3
    assert figures[0] == pytest.approx(0.64 + 0.18 + 0.23 + 0.29, abs=2e-3)


def test_model_that_fails_to_compile_fails(tmp_path):
    with pytest.raises(characterise.BenchError):
        characterise.run_model({"t_no_such_parameter_ns": 1.0}, tmp_path)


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
