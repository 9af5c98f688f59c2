import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "seq_share"
SCRIPT = ROOT / "benches" / "seq_share.py"
sys.path.insert(0, str(ROOT / "benches"))

import seq_share  # noqa: E402


def run_script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          env={**os.environ, **(env or {})})


def figures(output):
    values = {}
    for line in output.splitlines():
        if " = " in line and not line.startswith("*"):
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


# KNOWN ANSWER

def test_small_cell_list_known_answer():
    liberty = seq_share.Liberty(CASES / "small.lib")
    counts, clock = seq_share.read_cells(CASES / "cells.txt")
    result = seq_share.estimate(counts, clock, liberty, vdd=2.0)
    # 4 + 3 x 10 nW at 2.0 V
    assert result["seq_leak_ua"] == pytest.approx(0.017, rel=1e-6)
    # pin A only: rise 0.3 pJ at 0.1 ns on its ramp, fall 0.5 pJ, 200 MHz, 2.0 V
    assert result["seq_clock_ua"] == pytest.approx(80.0, rel=1e-6)
    assert result["seq_ua"] == pytest.approx(80.017, rel=1e-6)


def test_clock_current_follows_corner_supply():
    liberty = seq_share.Liberty(CASES / "small.lib")
    counts, clock = seq_share.read_cells(CASES / "cells.txt")
    result = seq_share.estimate(counts, clock, liberty, vdd=1.0)
    assert result["seq_clock_ua"] == pytest.approx(40.0, rel=1e-6)
    assert result["seq_leak_ua"] == pytest.approx(0.017, rel=1e-6)


def test_script_prints_figures_with_label():
    result = run_script("--liberty", str(CASES / "small.lib"), "--cells", str(CASES / "cells.txt"),
                        "--vdd", "2.0")
    assert result.returncode == 0, result.stderr
    assert "Liberty estimate" in result.stdout
    assert "4 cells of the routed netlist" in result.stdout
    values = figures(result.stdout)
    assert values["seq_leak_ua"] == pytest.approx(0.017, abs=1e-4)
    assert values["seq_clock_ua"] == pytest.approx(80.0, abs=1e-4)
    assert values["seq_ua"] == pytest.approx(80.017, abs=1e-4)


# WORST WHEN STATE, BOTH ORDERS

def cells_with_clock_on(pin, tmp_path):
    text = (CASES / "cells.txt").read_text().replace("or2_0 A", f"or2_0 {pin}")
    path = tmp_path / "cells.txt"
    path.write_text(text)
    return path


def swapped_when_library(tmp_path):
    text = (CASES / "small.lib").read_text()
    start = text.index('            internal_power () {\n                when : "A";')
    middle = text.index('            internal_power () {\n                when : "!A";')
    end = text.index("        }\n        pin (\"X\")")
    swapped = text[:start] + text[middle:end] + text[start:middle] + text[end:]
    assert swapped != text
    path = tmp_path / "swapped.lib"
    path.write_text(swapped)
    return path


@pytest.mark.parametrize("swap", [False, True])
def test_worst_when_state_in_both_orders(swap, tmp_path):
    library = swapped_when_library(tmp_path) if swap else CASES / "small.lib"
    liberty = seq_share.Liberty(library)
    counts, clock = seq_share.read_cells(cells_with_clock_on("B", tmp_path))
    result = seq_share.estimate(counts, clock, liberty, vdd=2.0)
    # worst of 0.1 pJ and 0.6 pJ
    assert result["seq_clock_ua"] == pytest.approx(60.0, rel=1e-6)


# NEAREST CORNER

def make_libraries(tmp_path, names):
    for name in names:
        shutil.copy(CASES / "small.lib", tmp_path / name)
    return tmp_path


@pytest.mark.parametrize("temp, expected", [(105, "sky130_fd_sc_hd__ff_100C_1v95.lib"),
                                            (-40, "sky130_fd_sc_hd__ff_n40C_1v95.lib")])
def test_nearest_temperature_both_orders(tmp_path, temp, expected):
    folder = make_libraries(tmp_path, ["sky130_fd_sc_hd__ff_100C_1v95.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib",
                                       "sky130_fd_sc_hd__tt_025C_1v80.lib"])
    assert seq_share.nearest_library(folder, "ff", 1.9, temp).name == expected


@pytest.mark.parametrize("vdd, expected", [(1.9, "sky130_fd_sc_hd__ff_100C_1v95.lib"),
                                           (1.6, "sky130_fd_sc_hd__ff_100C_1v65.lib")])
def test_nearest_supply_both_orders(tmp_path, vdd, expected):
    folder = make_libraries(tmp_path, ["sky130_fd_sc_hd__ff_100C_1v65.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib",
                                       "sky130_fd_sc_hd__ff_100C_1v95_ccsnoise.lib"])
    assert seq_share.nearest_library(folder, "ff", vdd, 105).name == expected


def test_temperature_outranks_supply(tmp_path):
    folder = make_libraries(tmp_path, ["sky130_fd_sc_hd__ff_100C_1v65.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib"])
    assert seq_share.nearest_library(folder, "ff", 1.9, 105).name == "sky130_fd_sc_hd__ff_100C_1v65.lib"
    assert seq_share.nearest_library(folder, "ff", 1.9, -30).name == "sky130_fd_sc_hd__ff_n40C_1v95.lib"


def test_process_must_match(tmp_path):
    folder = make_libraries(tmp_path, ["sky130_fd_sc_hd__tt_025C_1v80.lib"])
    with pytest.raises(seq_share.EstimateError):
        seq_share.nearest_library(folder, "ss", 1.7, -40)


def test_corner_from_environment(tmp_path):
    folder = make_libraries(tmp_path, ["sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"])
    result = run_script("--lib-dir", str(folder), "--cells", str(CASES / "cells.txt"),
                        env={"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.7", "SIGNOFF_TEMP": "-40"})
    assert result.returncode == 0, result.stderr
    assert "sky130_fd_sc_hd__ss_n40C_1v60.lib" in result.stdout
    # 80 uA at the file's 2.0 V, scaled to 1.7 V
    assert figures(result.stdout)["seq_clock_ua"] == pytest.approx(68.0, abs=1e-3)


# FAILURES

def test_missing_library_fails(tmp_path):
    result = run_script("--liberty", str(tmp_path / "absent.lib"), "--cells", str(CASES / "cells.txt"))
    assert result.returncode != 0
    assert "seq_ua" not in result.stdout


def test_garbled_library_fails():
    result = run_script("--liberty", str(CASES / "garbled.lib"), "--cells", str(CASES / "cells.txt"))
    assert result.returncode != 0
    assert "seq_ua" not in result.stdout


def test_bad_number_fails(tmp_path):
    path = tmp_path / "bad.lib"
    path.write_text((CASES / "small.lib").read_text().replace("0.5000000000, 0.5000000000", "0.5, half"))
    result = run_script("--liberty", str(path), "--cells", str(CASES / "cells.txt"))
    assert result.returncode != 0


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text((CASES / "cells.txt").read_text() + "sky130_fd_sc_hd__dfstp_1 1\n")
    result = run_script("--liberty", str(CASES / "small.lib"), "--cells", str(path))
    assert result.returncode != 0
    assert "dfstp_1" in result.stderr


def test_missing_corner_fails():
    result = run_script("--lib-dir", str(CASES), "--cells", str(CASES / "cells.txt"),
                        env={"SIGNOFF_PROCESS": "", "SIGNOFF_VDD": "", "SIGNOFF_TEMP": ""})
    assert result.returncode != 0


def test_missing_cell_list_fails(tmp_path):
    result = run_script("--liberty", str(CASES / "small.lib"), "--cells", str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert "seq_ua" not in result.stdout


def test_garbled_cell_list_fails():
    result = run_script("--liberty", str(CASES / "small.lib"), "--cells", str(CASES / "garbled_cells.txt"))
    assert result.returncode != 0
    assert "seq_ua" not in result.stdout
    assert "garbled_cells.txt:3" in result.stderr


@pytest.mark.parametrize("change", [
    ("clock gate sky130_fd_sc_hd__or2_0 A\n", ""),
    ("sky130_fd_sc_hd__or2_0 1\n", ""),
    ("sky130_fd_sc_hd__or2_0 1\n", "sky130_fd_sc_hd__or2_0 1\nsky130_fd_sc_hd__or2_0 1\n"),
    ("sky130_fd_sc_hd__or2_0 1\n", "sky130_fd_sc_hd__or2_0 1\nclock gate2 sky130_fd_sc_hd__or2_0 B\n"),
    ("sky130_fd_sc_hd__dfrtp_1 3", "sky130_fd_sc_hd__dfrtp_1 0"),
    ("sky130_fd_sc_hd__dfrtp_1 3", "sky130_fd_sc_hd__dfrtp_1 3.5"),
    ("# Cells", "Cells"),
], ids=["no clock line", "clock gate not counted", "cell twice", "second clock line", "zero count",
        "fractional count", "no title line"])
def test_bad_cell_list_fails(change, tmp_path):
    text = (CASES / "cells.txt").read_text()
    assert change[0] in text
    path = tmp_path / "cells.txt"
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(seq_share.EstimateError):
        seq_share.read_cells(path)


# THE SEQUENCER ITSELF

def test_sequencer_on_the_kit_at_ff():
    result = run_script(env={"SIGNOFF_PROCESS": "ff", "SIGNOFF_VDD": "1.9", "SIGNOFF_TEMP": "105"})
    assert result.returncode == 0, result.stderr
    assert "sky130_fd_sc_hd__ff_100C_1v95.lib" in result.stdout
    values = figures(result.stdout)
    assert values["seq_ua"] == pytest.approx(values["seq_leak_ua"] + values["seq_clock_ua"], abs=2e-4)
    assert "cells of the routed netlist" in result.stdout
    # ten flip-flops at about 18 nA, their logic and hold delays, and a held OR2 on the
    # clock, within the 0.5 uA share
    assert 0.15 < values["seq_leak_ua"] < 0.45
    assert 0.0 < values["seq_clock_ua"] < 0.1
