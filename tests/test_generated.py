import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_netlists_match_their_generator(tmp_path):
    load("netlist/generate.py", "netlist_generate_test").main(tmp_path)
    for name in ("mrf_array.spice", "mrf_top.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "netlist" / name).read_text(), name


def test_stimulus_matches_its_generator(tmp_path):
    load("benches/generate.py", "benches_generate_test").main(tmp_path)
    for name in ("pattern_stim.spice", "sleep_stim.spice"):
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name


def test_supply_comes_first_on_long_lines():
    for name in ("mrf_array.spice", "mrf_top.spice"):
        text = (ROOT / "netlist" / name).read_text().replace("\n+", "")
        for line in text.split("\n"):
            words = line.split()
            if len(words) > 100 and "vdd" in words:
                assert words.index("vdd") < 100, f"{name}: {words[0]}"
