"""The loop bench's probe and formula, run on a loop whose return ratio is written down."""
import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
LOOP_DECK = ROOT / "benches" / "loop.sp"
CASES = Path(__file__).parent / "cases" / "loop"
REVERSED = CASES / "reversed_current_ratio.patch"

# gm (S), rout, cout, rl, cl: a light load, and a load that takes much of the stage's current
STAGES = [(1e-3, 1e6, 0.1e-12, 100e3, 10e-12), (200e-6, 5e6, 1e-12, 20e3, 2e-12)]


def return_ratio(freq, gm, rout, cout, rl, cl):
    s = 2j * math.pi * freq
    return gm * rout / (s * cl * rout + (1 + s * rl * cl) * (1 + s * rout * cout))


def written_margin(stage):
    """Unity-gain frequency and phase margin of the written-down return ratio, by bisection."""
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(return_ratio(middle, *stage)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(return_ratio(low, *stage)))


def apply_patch(text, patch):
    """Apply a one-file unified diff with a single hunk to text; the hunk must match exactly once."""
    body = patch.split("\n@@", 1)[1].split("\n", 1)[1].splitlines()
    old = [line[1:] for line in body if line[:1] in (" ", "-")]
    new = [line[1:] for line in body if line[:1] in (" ", "+")]
    old_text, new_text = "\n".join(old) + "\n", "\n".join(new) + "\n"
    assert text.count(old_text) == 1, "the patch does not fit the loop bench"
    return text.replace(old_text, new_text)


def loop_bench_parts(text):
    """The probe's element lines and the control lines from the first injection to pm_deg."""
    lines = text.splitlines()
    probe = [line for line in lines if re.match(r"(vinj|iinj|vret)\s", line)]
    assert len(probe) == 3, "the loop bench's probe lines were not found"
    start = next(n for n, line in enumerate(lines) if line.startswith("alter vinj ac=1"))
    end = next(n for n, line in enumerate(lines) if line.startswith("let pm_deg"))
    return probe, lines[start:end + 1]


def bench_margin(stage, bench_text, folder):
    """Unity-gain frequency and phase margin that the bench's lines print for the known stage."""
    assert shutil.which("ngspice"), "ngspice is missing"
    probe, control = loop_bench_parts(bench_text)
    gm, rout, cout, rl, cl = stage
    deck = "\n".join([
        "known-answer loop with the loop bench's probe",
        f".param gm={gm} rout={rout} cout={cout} rl={rl} cl={cl}",
        (CASES / "known_stage.sp").read_text(),
        *probe,
        ".control",
        "set num_threads=1",
        "op",
        *control,
        "print ugf_hz pm_deg",
        ".endc",
        ".end",
        "",
    ])
    (folder / "known_loop.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "known_loop.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=120)
    found = {}
    for name in ("ugf_hz", "pm_deg"):
        match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", run.stdout, re.MULTILINE)
        assert match, f"ngspice printed no {name}:\n{run.stdout}\n{run.stderr}"
        found[name] = float(match.group(1))
    return found["ugf_hz"], found["pm_deg"]


@pytest.mark.parametrize("stage", STAGES)
def test_loop_bench_gives_the_written_return_ratio(stage, tmp_path):
    ugf, margin = written_margin(stage)
    bench_ugf, bench_pm = bench_margin(stage, LOOP_DECK.read_text(), tmp_path)
    assert bench_pm == pytest.approx(margin, abs=0.1)
    assert bench_ugf == pytest.approx(ugf, rel=0.01)


@pytest.mark.parametrize("stage", STAGES)
def test_reversed_current_ratio_misses_the_written_margin(stage, tmp_path):
    _, margin = written_margin(stage)
    planted = apply_patch(LOOP_DECK.read_text(), REVERSED.read_text())
    _, bench_pm = bench_margin(stage, planted, tmp_path)
    assert abs(bench_pm - margin) > 0.1
