import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SPEC = importlib.util.spec_from_file_location("system_bench", ROOT / "benches" / "system.py")
system = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(system)


def row(time, vref, r0, tap):
    return (time, vref, r0, tap, True)


def test_figures_reads_each_asked_name():
    text = "level search: R0 code 128\nlevel_home = 1.1998751e+00\ngain_home = 7.155e-05\nother = 3\n"
    assert system.figures(text, ("level_home", "gain_home")) == {"level_home": 1.1998751, "gain_home": 7.155e-05}


def test_figures_fails_on_a_missing_or_garbled_name():
    with pytest.raises(SystemExit):
        system.figures("level_home = 1.2\n", ("level_home", "level_next"))
    with pytest.raises(SystemExit):
        system.figures("level_home 1.2\nlevel_next: 1.2\n", ("level_home", "level_next"))


def test_excursion_of_a_rise_with_overshoot():
    rows = [row(0.0, 1.000, 128, 1024), row(1.0, 1.000, 128, 1024), row(2.0, 1.003, 127, 1033),
            row(3.0, 1.0015, 127, 1033), row(4.0, 1.001, 127, 1033)]
    steps, largest, peak = system.excursion(rows, 0.0, 4.0)
    assert steps == 1
    assert largest == pytest.approx(0.001)
    assert peak == pytest.approx(0.002)


def test_excursion_of_a_fall_with_undershoot_and_the_larger_of_two_steps():
    rows = [row(0.0, 1.002, 127, 1033), row(1.0, 0.9995, 128, 1024), row(2.0, 1.000, 128, 1024),
            row(3.0, 0.996, 129, 1015), row(4.0, 0.997, 129, 1015)]
    steps, largest, peak = system.excursion(rows, 0.0, 4.0)
    assert steps == 2
    assert largest == pytest.approx(0.003)
    assert peak == pytest.approx(0.001)


def test_excursion_keeps_the_larger_step_and_peak_when_they_come_first():
    rows = [row(0.0, 1.000, 129, 1015), row(1.0, 1.004, 128, 1024), row(2.0, 1.003, 128, 1024),
            row(3.0, 1.004, 127, 1033), row(4.0, 1.004, 127, 1033)]
    steps, largest, peak = system.excursion(rows, 0.0, 4.0)
    assert steps == 2
    assert largest == pytest.approx(0.003)
    assert peak == pytest.approx(0.001)


def test_excursion_fails_when_the_pair_never_moves():
    rows = [row(0.0, 1.0, 128, 1024), row(1.0, 1.0, 128, 1024)]
    with pytest.raises(SystemExit):
        system.excursion(rows, 0.0, 1.0)


def test_walk_file_with_a_short_line_fails(tmp_path):
    good = " ".join(f"1e-6 {value}" for value in [1.2] + [0.0] * 20)
    (tmp_path / "walk.txt").write_text(good + "\n" + good.rsplit(" ", 2)[0] + "\n")
    with pytest.raises(SystemExit):
        system.read_walk(tmp_path / "walk.txt", 1.2)


def test_walk_file_reads_codes_most_significant_first(tmp_path):
    levels = [1.2] + [0.0] * 7 + [1.2] + [0.0] * 10 + [1.2]
    (tmp_path / "walk.txt").write_text(" ".join(f"1e-6 {v}" for v in [1.19] + levels) + "\n")
    assert system.read_walk(tmp_path / "walk.txt", 1.2) == [(1e-6, 1.19, 128, 1024, True)]


def test_only_the_shim_reversal_line_is_counted():
    text = ("Error: time reversal (1.25e-05->1.244838253e-05) in Icarus Shim VPI!\n"
            "Error: measure  vref_v  find(AT) : out of interval\n")
    assert len(system.REVERSAL.findall(text)) == 1
    left = system.REVERSAL.sub("", text)
    assert system.DECK_FAILURE.search(left)
    assert not system.DECK_FAILURE.search(system.REVERSAL.sub("", text.splitlines()[0]))
