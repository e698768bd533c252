import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lawseg.ngspice import NgspiceSession, SimulationError
from lawseg.synthetic import SyntheticReference
from lawseg.trim import run_trim

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "trim"
INIT_DIR = CASES / "spiceinit"    # libngspice keeps its first init folder for the whole process
LOGIC_HIGH = 1.2


def divider(r0_code, tap_code, temp_c, supply=3.3, logic_high=LOGIC_HIGH):
    conductance = 1 / 10e3 + 1 / (1e3 * (1 + 3e-3 * (temp_c - 27.0)))
    current = supply / 10e3
    for bit in range(8 + 11):
        weight = 2 ** bit / 1e6
        level = (r0_code >> bit) & 1 if bit < 8 else (tap_code >> (bit - 8)) & 1
        conductance += weight
        current += weight * logic_high * level
    return current / conductance


@pytest.fixture
def session():
    with NgspiceSession((CASES / "code_divider.sp").read_text(), LOGIC_HIGH, supply=3.3, init_dir=INIT_DIR) as opened:
        yield opened


def test_divider_follows_code_and_temperature(session):
    for r0_code, tap_code, temp_c in [(0, 0, 27.0), (128, 1024, 27.0), (255, 2047, 85.0), (77, 1500, -40.0),
                                      (1, 1, 125.0), (128, 1024, 85.0), (128, 1024, 27.0)]:
        volts = session.vref(r0_code, tap_code, temp_c)
        assert volts == pytest.approx(divider(r0_code, tap_code, temp_c), abs=1e-9)
    assert session.points == 7
    shift = session.vref(128, 1024, 85.0) - session.vref(128, 1024, 27.0)
    assert shift == pytest.approx(divider(128, 1024, 85.0) - divider(128, 1024, 27.0), rel=1e-6)
    assert shift > 1e-4


def test_supply_follows_alter(session):
    session.set_supply(3.0)
    assert session.vref(5, 9, 27.0) == pytest.approx(divider(5, 9, 27.0, supply=3.0), abs=1e-9)
    session.set_supply(3.6)
    assert session.vref(5, 9, 27.0) == pytest.approx(divider(5, 9, 27.0, supply=3.6), abs=1e-9)


def test_init_folder_is_read(session):
    assert "read" in session.command("echo $trim_init_folder")
    assert session.command("echo $num_threads").strip() == "1"


def test_failed_operating_point_raises():
    with NgspiceSession((CASES / "code_divider.sp").read_text(), LOGIC_HIGH, init_dir=INIT_DIR) as good:
        good.vref(3, 3, 27.0)
    with NgspiceSession((CASES / "floating_node.sp").read_text(), LOGIC_HIGH, init_dir=INIT_DIR) as bad:
        bad.set_temperature(27.0)
        with pytest.raises(SimulationError, match="singular matrix"):
            bad.operating_point()


def test_missing_code_source_raises():
    with NgspiceSession((CASES / "floating_node.sp").read_text(), LOGIC_HIGH, init_dir=INIT_DIR) as bad:
        with pytest.raises(SimulationError, match="vr0_0"):
            bad.set_code(1, 0)


def test_missing_init_folder_raises(tmp_path):
    with pytest.raises(SimulationError, match="no .spiceinit"):
        NgspiceSession("title\n.end\n", LOGIC_HIGH, init_dir=tmp_path)


# TRIM BENCH

def run_bench(tmp_path, fixture, vdd=3.0):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    for name in list(environment):
        if name.startswith("SIGNOFF_"):
            del environment[name]
    command = [sys.executable, "-m", "lawseg.trim_bench",
               "--header", str(CASES / "toy_header.sp"), "--netlist", str(CASES / "toy_reference.sp"),
               "--fixture", str(fixture), "--dir", str(tmp_path), "--vdd", str(vdd), "--vddd", "1.2",
               "--spiceinit-dir", str(INIT_DIR), "--report", str(tmp_path / "report.txt")]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def test_trim_bench_on_toy_reference(tmp_path):
    result = run_bench(tmp_path, CASES / "toy_fixture.sp")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    assert f"netlist: {CASES / 'toy_reference.sp'}" in result.stdout

    expected = run_trim(SyntheticReference())
    assert figures["tc_ppm"] == pytest.approx(expected["tc_ppm"], rel=1e-6)
    assert figures["untrimmed_tc_ppm"] == pytest.approx(expected["untrimmed_tc_ppm"], rel=1e-6)
    assert figures["untrimmed_vref27_v"] == pytest.approx(expected["untrimmed_vref27_v"], abs=1e-9)
    assert figures["vref27_v"] == pytest.approx(expected["vref27_v"] + 50e-6 * (3.0 - 3.3), abs=1e-9)
    assert figures["points"] == expected["points"] + 1
    assert figures["max_tap_step_uv"] == pytest.approx(expected["max_tap_step_v"] * 1e6, rel=1e-6)
    for row in expected["intervals"]:
        for name in ("r0_code", "tap_code", "r0_low_margin", "r0_high_margin", "tap_low_margin", "tap_high_margin"):
            assert figures[f"{name}_{row['index']}"] == row[name]
    assert (tmp_path / "report.txt").read_text().startswith("tc_ppm = ")
    assert (tmp_path / "sweep.csv").exists()


def test_trim_bench_fails_when_a_point_fails(tmp_path):
    fixture = tmp_path / "broken_fixture.sp"
    fixture.write_text((CASES / "toy_fixture.sp").read_text() + "ifloat 0 float 1m\ncfloat float 0 1p\n")
    result = run_bench(tmp_path, fixture)
    assert result.returncode != 0
    assert "singular matrix" in result.stderr
    assert "tc_ppm" not in result.stdout
