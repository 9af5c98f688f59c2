import subprocess
import sys
from pathlib import Path

import pytest

import sweep_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sweep_table"
CONFIG = "tests/cases/sweep_table/config.toml"


def table_lines(text, index=0):
    """Lines of one table of the output, cut into cells at the columns of its rule."""
    lines = text.split("\n\n")[index].splitlines()
    spans, start = [], 0
    for rule in lines[0].split("  "):
        spans.append((start, start + len(rule)))
        start += len(rule) + 2
    return [[line[begin:end].strip() for begin, end in spans] for line in lines if not line.startswith("=")]


def test_names_follow_includes():
    names = sweep_table.row_names(CONFIG, ROOT)
    assert names == {"Bitline dip": "dip", "Write data to read output": "delay", "Hold margin": "margin"}


def test_one_line_per_folder_in_the_given_order():
    text = sweep_table.tables(CONFIG, [CASES / "hot", CASES / "cold"], ROOT)
    header, hot, cold = table_lines(text)
    assert header == ["Corner", "delay", "margin", "dip"]
    assert hot == ["hot", "2.31, missed", "512", "75.1"]
    assert cold == ["cold", "no value", "", "161 at sample 2, missed"]

    text = sweep_table.tables(CONFIG, [CASES / "cold", CASES / "hot"], ROOT)
    header, cold, hot = table_lines(text)
    assert header == ["Corner", "dip", "delay", "margin"]
    assert cold == ["cold", "161 at sample 2, missed", "no value", ""]
    assert hot == ["hot", "75.1", "2.31, missed", "512"]


def test_legend_gives_limits():
    legend = table_lines(sweep_table.tables(CONFIG, [CASES / "hot"], ROOT), 1)
    assert legend == [["Row", "Limit", "Unit"], ["delay", "at most 2", "ns"], ["margin", "at least 200", "mV"],
                      ["dip", "at most 150", "mV"]]


@pytest.mark.parametrize("case", ["garbled", "unknown_row", "unknown_status", "split_row", "missing"])
def test_bad_folder_fails(case):
    with pytest.raises(sweep_table.TableError):
        sweep_table.tables(CONFIG, [CASES / "hot", CASES / case], ROOT)


def test_missing_config_fails():
    with pytest.raises(sweep_table.TableError):
        sweep_table.tables("tests/cases/sweep_table/missing.toml", [CASES / "hot"], ROOT)


def test_command_fails_without_output():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sweep_table.py"), CONFIG,
                             str(CASES / "hot"), str(CASES / "garbled")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "garbled" in result.stderr


def test_command_needs_a_folder():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "sweep_table.py"), CONFIG],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
