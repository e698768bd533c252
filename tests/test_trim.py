import math
from pathlib import Path

import numpy as np
import pytest

from lawseg.synthetic import SyntheticReference, typical_b
from lawseg.trim import (INTERVALS, KELVIN, SWEEP_CODES, SWEEP_TEMPS, TAP_CODE_MAX, Fit, Sweep, SweepError,
                         TrimError, box_tc_ppm, curve, fit_sweep, inflection_c, place_inflection, r0_design,
                         run_trim, search_tap, solve_curve)

CASES = Path(__file__).parent / "cases" / "trim"


def flipped_b():
    b = typical_b(peak_c=60.0, peak_v=1.19, curvature=-0.5e-6)
    b[0, 1], b[0, 2] = -3.0, 2.5e-3
    b[2, 1], b[2, 2] = -0.08, -3.0e-6
    return b


def assert_b_close(found, true, relative=1e-6):
    found, true = np.asarray(found), np.asarray(true)
    for (i, j), value in np.ndenumerate(true):
        assert found[i, j] == pytest.approx(value, rel=relative), f"b_{i}{j}"


# CURVE AND FIT

def test_solve_curve_recovers_coefficients():
    true = np.array([1.13, 1.5e-3, -2.2e-4])
    temps = [0.0, 27.0, 85.0]
    solved = solve_curve(temps, curve(true, np.array(temps)))
    assert solved == pytest.approx(true, rel=1e-9)


@pytest.mark.parametrize("b", [typical_b(), flipped_b()], ids=["typical", "flipped"])
def test_fit_recovers_known_b(b):
    part = SyntheticReference(b)
    fit = fit_sweep(Sweep.measure(part))
    assert_b_close(fit.b, b)


@pytest.mark.parametrize("order", [(85.0, 0.0, 27.0), (27.0, 85.0, 0.0), (85.0, 27.0, 0.0)])
def test_temperature_order_does_not_matter(order):
    part = SyntheticReference()
    reference = fit_sweep(Sweep.measure(part, SWEEP_CODES, SWEEP_TEMPS), SWEEP_CODES, SWEEP_TEMPS)
    shuffled = fit_sweep(Sweep.measure(part, SWEEP_CODES[::-1], order), SWEEP_CODES[::-1], order)
    assert_b_close(shuffled.b, reference.b, 1e-9)

    report = run_trim(part, sweep_temps=order)
    assert [row["r0_code"] for row in report["intervals"]] == [row["r0_code"] for row in run_trim(part)["intervals"]]


def test_csv_sweep_in_either_order():
    good = fit_sweep(Sweep.from_csv(CASES / "sweep_good.csv"))
    reversed_rows = fit_sweep(Sweep.from_csv(CASES / "sweep_reversed.csv"))
    assert_b_close(good.b, typical_b())
    assert_b_close(reversed_rows.b, good.b, 1e-9)


def test_csv_sweep_drives_the_procedure():
    part = SyntheticReference()
    live = run_trim(part)
    from_file = run_trim(SyntheticReference(), sweep=Sweep.from_csv(CASES / "sweep_good.csv"))
    assert [row["r0_code"] for row in from_file["intervals"]] == [row["r0_code"] for row in live["intervals"]]
    assert from_file["sweep_source"].endswith("sweep_good.csv")


# MISSING AND GARBLED SWEEPS

def test_missing_code_is_named():
    with pytest.raises(SweepError, match=r"R0 code 64 has no point at 85 C"):
        fit_sweep(Sweep.from_csv(CASES / "sweep_missing_code.csv"))


def test_missing_temperature_is_named():
    sweep = Sweep.from_csv(CASES / "sweep_missing_temp.csv")
    with pytest.raises(SweepError, match=r"2 temperatures \(0, 27 C\), exactly three are needed"):
        fit_sweep(sweep)
    with pytest.raises(SweepError, match=r"no point at 85 C"):
        fit_sweep(sweep, SWEEP_CODES, SWEEP_TEMPS)
    with pytest.raises(SweepError, match=r"exactly three are needed"):
        run_trim(SyntheticReference(), sweep=sweep)


def test_missing_code_stops_the_procedure():
    with pytest.raises(SweepError, match=r"R0 code 64"):
        run_trim(SyntheticReference(), sweep=Sweep.from_csv(CASES / "sweep_missing_code.csv"))


def test_code_absent_from_a_live_sweep():
    points = Sweep.measure(SyntheticReference()).points
    del points[(160, 27.0)]
    with pytest.raises(SweepError, match=r"R0 code 160 has no point at 27 C"):
        fit_sweep(Sweep(points), SWEEP_CODES, SWEEP_TEMPS)


@pytest.mark.parametrize("name, message", [
    ("garbled_text.csv", r"line 7: vref_v '1\.2o3' is not a number"),
    ("garbled_columns.csv",
     r"columns must be r0_code, tap_code, temp_c, vref_v \(missing tap_code; unexpected 'tap'\)"),
    ("garbled_duplicate.csv", r"line 14: r0_code 96, tap_code 1024 at 0 C has two values"),
])
def test_garbled_csv_is_refused(name, message):
    with pytest.raises(SweepError, match=message):
        Sweep.from_csv(CASES / name)


def test_empty_and_short_csv_are_refused(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(SweepError, match="empty"):
        Sweep.from_csv(empty)
    short = tmp_path / "short.csv"
    short.write_text("r0_code,tap_code,temp_c,vref_v\n0,1024,27\n")
    with pytest.raises(SweepError, match=r"line 2: 3 fields, 4 expected"):
        Sweep.from_csv(short)


def test_sweep_csv_round_trip(tmp_path):
    sweep = Sweep.measure(SyntheticReference())
    path = tmp_path / "sweep.csv"
    sweep.write_csv(path)
    assert Sweep.from_csv(path).points == sweep.points


# INFLECTION AND BOX TC

def test_inflection_formula():
    c2 = -2.2e-4
    coefficients = (1.13, -c2 * (math.log(300.0) + 1.0), c2)
    assert inflection_c(coefficients) == pytest.approx(300.0 - KELVIN, abs=1e-9)
    kelvin = np.linspace(290.0, 310.0, 2001)
    volts = curve(coefficients, kelvin - KELVIN)
    assert kelvin[np.argmax(volts)] == pytest.approx(300.0, abs=0.01)
    with pytest.raises(TrimError, match="not negative"):
        inflection_c((1.2, 1e-3, 2e-4))


def test_bisection_finds_known_r0():
    # C1 = b10 + b11/R0 with constant C2 gives R0 = b11 / (-C2*(ln T + 1) - b10).
    b = np.zeros((3, 3))
    b[0, 0], b[1, 0], b[1, 1], b[2, 0] = 1.13, 2.0e-4, 20.0, -2.2e-4
    fit = Fit(b=b, codes=[], temps=[], coefficients=None, residuals=None)
    for temp_c in (-32.5, 40.0, 117.5):
        exact = b[1, 1] / (-b[2, 0] * (math.log(temp_c + KELVIN) + 1.0) - b[1, 0])
        r0_ohm, clamp = place_inflection(fit, temp_c)
        assert clamp is None
        assert r0_ohm == pytest.approx(exact, abs=1e-6)
        assert fit.inflection_c(r0_ohm) == pytest.approx(temp_c, abs=1e-6)


def test_bisection_reports_a_clamp():
    b = typical_b(peak_c=330.0)
    fit = fit_sweep(Sweep.measure(SyntheticReference(b)))
    r0_ohm, clamp = place_inflection(fit, 40.0)
    assert (r0_ohm, clamp) == (r0_design(255), "high")
    report = run_trim(SyntheticReference(b))
    for row in report["intervals"]:
        if row["mid_c"] <= 40.0:
            assert (row["r0_clamp"], row["r0_code"], row["r0_high_margin"]) == ("high", 255, 0)
        else:
            assert row["r0_clamp"] is None and row["r0_high_margin"] > 0


def test_box_tc_on_a_ramp():
    temps = np.linspace(-40.0, 125.0, 67)
    ramp = 1.2 + (temps - 42.5) / 165.0 * 1e-3
    assert box_tc_ppm(ramp) == pytest.approx(1e-3 / (1.2 * 165.0) * 1e6, rel=1e-9)
    assert box_tc_ppm(ramp[::-1]) == pytest.approx(box_tc_ppm(ramp), rel=1e-12)
    with pytest.raises(ValueError):
        box_tc_ppm([1.2])
    with pytest.raises(ValueError):
        box_tc_ppm([1.2, math.nan])


# TAP SEARCH

def test_tap_search_from_a_far_guess():
    part = SyntheticReference()
    exact = part.position_for(128, 27.0, 1.2)
    for guess in (0, 700, 1024, 2047):
        bracket = search_tap(part, 128, 27.0, 1.2, guess)
        assert bracket.high_tap == bracket.low_tap + 1
        assert bracket.low_v <= 1.2 < bracket.high_v
        assert bracket.position == pytest.approx(exact, abs=1e-6)
        assert bracket.tap == round(exact)


def test_tap_search_clamps_at_both_ends():
    part = SyntheticReference()
    low = search_tap(part, 128, 27.0, 1.0)
    high = search_tap(part, 128, 27.0, 1.4)
    assert (low.tap, low.clamp) == (0, "low")
    assert (high.tap, high.clamp) == (TAP_CODE_MAX, "high")


# STITCHING

def test_rounding_does_not_chain():
    codes = [row["r0_code"] for row in run_trim(SyntheticReference())["intervals"]]
    centre = 3
    part = SyntheticReference()

    # Give every outer code a level offset that puts the exact tap 0.05 step
    # above an integer, so that stitching to the rounded neighbour and taking
    # the lowest tap that reaches it loses 0.95 step at every stitch.
    naive = {centre: round(part.position_for(codes[centre], 27.0, 1.2))}
    for direction in (1, -1):
        index = centre
        while 0 <= index + direction < len(INTERVALS):
            following = index + direction
            boundary = INTERVALS[index][1] if direction > 0 else INTERVALS[index][0]
            level = part.vref(codes[index], naive[index], boundary)
            position = math.floor(part.position_for(codes[following], boundary, level)) + 0.05
            part.offsets[codes[following]] = level / part.scale(position) - part.level(codes[following], boundary)
            naive[following] = math.ceil(part.position_for(codes[following], boundary, level) - 1e-9)
            index = following
    assert not set(part.offsets) & set(SWEEP_CODES)

    ideal = {centre: part.position_for(codes[centre], 27.0, 1.2)}
    for direction in (1, -1):
        index = centre
        while 0 <= index + direction < len(INTERVALS):
            boundary = INTERVALS[index][1] if direction > 0 else INTERVALS[index][0]
            level = part.scale(ideal[index]) * part.level(codes[index], boundary)
            ideal[index + direction] = part.position_for(codes[index + direction], boundary, level)
            index += direction

    drift = max(abs(naive[end] - ideal[end]) for end in (0, len(INTERVALS) - 1))
    assert drift >= 2.5, drift

    report = run_trim(part)
    assert [row["r0_code"] for row in report["intervals"]] == codes
    for row in report["intervals"]:
        assert row["tap_position"] == pytest.approx(ideal[row["index"]], abs=1e-6)
        assert abs(row["tap_code"] - ideal[row["index"]]) <= 0.5 + 1e-6
    for end in (0, len(INTERVALS) - 1):
        assert abs(report["intervals"][end]["tap_code"] - ideal[end]) <= 1.0


# FULL RUN

def test_full_synthetic_run():
    part = SyntheticReference()
    report = run_trim(part)

    assert report["tc_ppm"] < 1.0
    assert report["untrimmed_tc_ppm"] > 10.0
    assert abs(report["vref27_v"] - 1.2) <= 43e-6
    assert report["points"] == part.calls

    codes = [row["r0_code"] for row in report["intervals"]]
    assert codes == sorted(codes, reverse=True)
    for row in report["intervals"]:
        assert row["r0_clamp"] is None and row["tap_clamp"] is None
        # Rounding to the nearest code leaves the inflection within half a code's step of the mid-point.
        step_c = abs(inflection_c(part.coefficients(row["r0_code"] + 1)) - inflection_c(part.coefficients(row["r0_code"] - 1))) / 2
        assert abs(row["t_inf_code_c"] - row["mid_c"]) <= 0.5 * step_c + 0.05
        assert row["r0_low_margin"] + row["r0_high_margin"] == 255
        assert row["tap_low_margin"] + row["tap_high_margin"] == TAP_CODE_MAX
    for stitch in report["stitches"]:
        assert abs(stitch["jump_v"]) <= report["max_tap_step_v"]

    boundaries = [high for _, high in INTERVALS[:-1]]
    for boundary in boundaries:
        for temp_c in (boundary, boundary - 1.0):
            pairs = {row["interval"] for row in report["curve"] if row["temp_c"] == temp_c}
            assert len(pairs) == 2
    temps = sorted({row["temp_c"] for row in report["curve"]})
    assert temps[0] == -40.0 and temps[-1] == 125.0
    assert max(np.diff(temps)) <= 2.5

    assert report["max_tap_step_v"] == pytest.approx(1.2 * 7.08e-5, rel=0.05)


def test_report_text(tmp_path):
    from lawseg.trim import write_report
    report = run_trim(SyntheticReference())
    path = tmp_path / "report.txt"
    write_report(report, path)
    text = path.read_text()
    assert f"tc_ppm = {report['tc_ppm']!r}" in text
    for heading in ("# FITTED B COEFFICIENTS", "# INTERVALS", "# STITCHES", "# STITCHED CURVE", "# UNTRIMMED CURVE"):
        assert heading in text
