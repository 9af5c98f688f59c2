import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "snm"

spec = importlib.util.spec_from_file_location("snm_post", ROOT / "benches" / "snm_post.py")
snm_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(snm_post)


def curves(case):
    folder = CASES / case
    return snm_post.load_curve(folder / "snm_q.txt"), snm_post.load_curve(folder / "snm_qb.txt")


# Step inverters on a 10 mV grid: the lobes are boxes whose sides are set by the two thresholds.
def test_lobe_holding_zero_smaller():
    zero, one = snm_post.lobe_margins(*curves("upper_lobe_smaller"))
    assert zero == pytest.approx(0.70, abs=0.015)
    assert one == pytest.approx(0.90, abs=0.015)
    assert snm_post.static_noise_margin(*curves("upper_lobe_smaller")) == pytest.approx(0.70, abs=0.015)


def test_lobe_holding_one_smaller():
    zero, one = snm_post.lobe_margins(*curves("lower_lobe_smaller"))
    assert zero == pytest.approx(0.90, abs=0.015)
    assert one == pytest.approx(0.70, abs=0.015)
    assert snm_post.static_noise_margin(*curves("lower_lobe_smaller")) == pytest.approx(0.70, abs=0.015)


def test_monostable_cell_has_no_margin():
    zero, one = snm_post.lobe_margins(*curves("monostable"))
    assert zero == pytest.approx(0.40, abs=0.015)
    assert one == 0.0
    assert snm_post.static_noise_margin(*curves("monostable")) == 0.0


def test_prints_millivolts(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "lower_lobe_smaller"))
    assert snm_post.main() == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "snm_mv"
    assert float(value) == pytest.approx(700, abs=15)


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_bad_input_fails(monkeypatch, capsys, case):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    assert snm_post.main() != 0
    assert "snm_mv" not in capsys.readouterr().out


def test_run_folder_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm_post.main() != 0
