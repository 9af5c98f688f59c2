import pytest

from synthetic import Macro, model, post, write_raw

import waveforms as wave

VDD = 1.8


@pytest.fixture(scope="module")
def phases():
    return model.pattern()


def test_pattern_covers_every_cell(phases):
    assert len(model.cell_checks(phases)) == 256
    assert len(phases) == 36


def test_clean_macro(phases):
    figures = post.measure(Macro(phases).vectors, VDD, 5.0, phases)
    assert figures["errors"] == 0
    assert figures["cells_checked"] == 256
    assert figures["power_mw"] == pytest.approx(2.0 * VDD, rel=1e-3)
    assert figures["vvdd_drop_mv"] == pytest.approx(50.0, abs=0.01)
    assert figures["setup_margin_ps"] == pytest.approx(800, abs=11)


def test_one_wrong_bit_counts_once_and_loses_its_cell(phases):
    macro = Macro(phases)
    # Port B's read of row 4 in column 2 (cycle 4), which is that cell's read as a stored 1
    index = next(i for i, phase in enumerate(phases) if phase.port == "b" and phase.cycle == 4)
    start = post.phase_edge(phases[index], 5.0)
    key = "v(rd_b2)"
    window = (macro.time >= start + 1.5e-9) & (macro.time < start + 5.0e-9 + 1.5e-9)
    macro.vectors[key] = macro.vectors[key].copy()
    macro.vectors[key][window] = 0.0
    figures = post.measure(macro.vectors, VDD, 5.0, phases)
    assert figures["errors"] == 1
    assert figures["cells_checked"] == 255


def test_late_output_misses_its_phase(phases):
    late = post.measure(Macro(phases, rd_delay_ns=2.6).vectors, VDD, 5.0, phases)
    assert late["errors"] > 0
    assert post.measure(Macro(phases, rd_delay_ns=2.3).vectors, VDD, 5.0, phases)["errors"] == 0


def test_output_that_does_not_hold_through_the_other_phase(phases):
    macro = Macro(phases)
    for column in range(16):
        key = f"v(rd_a{column})"
        macro.vectors[key] = macro.vectors[key].copy()
        for phase in phases:
            if phase.port == "a":
                start = post.phase_edge(phase, 5.0)
                macro.vectors[key][(macro.time >= start + 4.0e-9) & (macro.time < start + 5.0e-9)] = 0.0
    figures = post.measure(macro.vectors, VDD, 5.0, phases)
    assert figures["errors"] == sum(sum(phase.expected) for phase in phases if phase.port == "a")


def test_power_scales_with_current(phases):
    one = post.measure(Macro(phases, supply_ma=1.0).vectors, VDD, 5.0, phases)["power_mw"]
    two = post.measure(Macro(phases, supply_ma=2.0).vectors, VDD, 5.0, phases)["power_mw"]
    assert two == pytest.approx(2 * one, rel=1e-6)
    assert one > 0


def test_setup_margin_follows_the_latest_line(phases):
    first, second = phases[4], phases[6]  # port A, cycles 2 and 3

    def margin(delays):
        macro = Macro(phases)
        for phase, delay in zip((first, second), delays):
            start = post.phase_edge(phase, 5.0)
            macro.step(f"wdl_a{phase.cycle}", start + delay * 1e-9, 1)
        return post.measure(macro.vectors, VDD, 5.0, phases)["setup_margin_ps"]

    # The later line decides, whichever phase holds it
    assert margin((0.3, 0.5)) == pytest.approx(margin((0.5, 0.3)), abs=1)
    assert margin((0.3, 0.5)) == pytest.approx(800 - 500 - 72, abs=12)


def test_data_after_the_wordline_is_negative(phases):
    macro = Macro(phases)
    phase = phases[4]
    start = post.phase_edge(phase, 5.0)
    macro.step("wwl_a_n3", start + 1.0e-9, 1)
    assert post.measure(macro.vectors, VDD, 5.0, phases)["setup_margin_ps"] < -200


def test_raw_round_trip(tmp_path, phases):
    macro = Macro(phases, stop_ns=20)
    vectors = {name: macro.vectors[name] for name in ("time", "v(rd_a0)", "i(vsupply)")}
    for binary in (True, False):
        path = tmp_path / f"run{binary}.raw"
        write_raw(path, vectors, binary)
        read = wave.read_raw(path)
        assert set(read) == set(vectors)
        assert read["v(rd_a0)"] == pytest.approx(vectors["v(rd_a0)"])


def test_missing_vector_fails(phases):
    vectors = dict(Macro(phases).vectors)
    del vectors["v(rd_b7)"]
    with pytest.raises(wave.WaveformError):
        post.measure(vectors, VDD, 5.0, phases)


def test_missing_and_garbled_raw_fail(tmp_path, phases):
    with pytest.raises(wave.WaveformError):
        wave.read_raw(tmp_path / "absent.raw")
    macro = Macro(phases, stop_ns=20)
    path = tmp_path / "cut.raw"
    write_raw(path, {name: macro.vectors[name] for name in ("time", "v(rd_a0)")})
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(wave.WaveformError):
        wave.read_raw(path)
    (tmp_path / "text.raw").write_text("Title: x\nNo. Variables: two\nVariables:\n")
    with pytest.raises(wave.WaveformError):
        wave.read_raw(tmp_path / "text.raw")


def test_run_that_stops_early_fails(phases):
    macro = Macro(phases, stop_ns=60)
    with pytest.raises(wave.WaveformError):
        post.measure(macro.vectors, VDD, 5.0, phases)
