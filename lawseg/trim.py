import csv
import math
from dataclasses import dataclass

import numpy as np

# DESIGN VALUES

KELVIN = 273.15
R0_BASE_OHM = 13.39e3
R0_STEP_OHM = 21.56
R0_CODE_MAX = 255
TAP_CODE_MAX = 2047
TAP_NOMINAL = 1024
TAP_GAIN = 7.08e-5          # relative level change per tap step
DEFAULT_PAIR = (128, 1024)

INTERVALS = ((-40.0, -25.0), (-25.0, 0.0), (0.0, 25.0), (25.0, 55.0),
             (55.0, 85.0), (85.0, 110.0), (110.0, 125.0))
SWEEP_CODES = (0, 32, 64, 96, 128, 160, 192, 224, 255)
SWEEP_TEMPS = (0.0, 27.0, 85.0)
TRIM_TEMP = 27.0
TARGET_V = 1.200
GRID_STEP = 2.5
HYSTERESIS = 1.0            # width of the band in which either pair can be active
BISECTION_STEPS = 100
SWEEP_COLUMNS = ("r0_code", "tap_code", "temp_c", "vref_v")


class SweepError(ValueError):
    pass


class TrimError(RuntimeError):
    pass


def r0_design(code):
    return R0_BASE_OHM + R0_STEP_OHM * code


def temperature_key(temp_c):
    return round(float(temp_c), 6)


# CURVE MODEL

# The three-temperature solve is done in T/300 K to keep the matrix well
# conditioned, then converted back to C0 + C1*T + C2*T*ln T with T in kelvin.
SCALE_K = 300.0


def solve_curve(temps_c, volts):
    temps = np.asarray(temps_c, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if temps.shape != (3,) or volts.shape != (3,):
        raise SweepError("exactly three temperatures are needed to solve C0, C1 and C2")
    if len({temperature_key(t) for t in temps}) != 3:
        raise SweepError(f"the three temperatures must differ, got {', '.join(f'{t:g}' for t in temps)} C")

    scaled = (temps + KELVIN) / SCALE_K
    matrix = np.column_stack([np.ones(3), scaled, scaled * np.log(scaled)])
    a0, a1, a2 = np.linalg.solve(matrix, volts)

    c2 = a2 / SCALE_K
    c1 = (a1 - a2 * math.log(SCALE_K)) / SCALE_K
    return np.array([a0, c1, c2])


def curve(coefficients, temp_c):
    kelvin = np.asarray(temp_c, dtype=float) + KELVIN
    c0, c1, c2 = coefficients
    return c0 + c1 * kelvin + c2 * kelvin * np.log(kelvin)


def inflection_log(coefficients):
    c0, c1, c2 = coefficients
    if not c2 < 0:
        raise TrimError(f"C2 = {c2:.4g} V/K is not negative, so the curve has no inflection maximum")
    return -c1 / c2 - 1.0


def inflection_c(coefficients):
    exponent = inflection_log(coefficients)
    if exponent > 700.0:
        return math.inf
    return math.exp(exponent) - KELVIN


def box_tc_ppm(volts, span_c=165.0):
    values = np.asarray(volts, dtype=float)
    if values.size < 2:
        raise ValueError("the box TC needs at least two points")
    if not np.all(np.isfinite(values)):
        raise ValueError("the curve holds a value that is not finite")
    return float((values.max() - values.min()) / (values.mean() * span_c) * 1e6)


# SWEEP DATA

class Sweep:
    """Vref at tap 1024, keyed by (R0 code, temperature in C)."""

    def __init__(self, points, source="measured"):
        self.points = {(int(code), temperature_key(temp)): float(volts)
                       for (code, temp), volts in points.items()}
        self.source = source

    @property
    def codes(self):
        return sorted({code for code, _ in self.points})

    @property
    def temps(self):
        return sorted({temp for _, temp in self.points})

    @classmethod
    def measure(cls, measurement, codes=SWEEP_CODES, temps=SWEEP_TEMPS):
        points = {}
        for temp in temps:
            for code in codes:
                points[(code, temp)] = measurement.vref(code, TAP_NOMINAL, temp)
        return cls(points)

    @classmethod
    def from_csv(cls, path):
        path = str(path)
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
        if not rows:
            raise SweepError(f"{path}: the file is empty")

        header = [name.strip() for name in rows[0]]
        missing = [name for name in SWEEP_COLUMNS if name not in header]
        unexpected = [name for name in header if name not in SWEEP_COLUMNS]
        repeated = sorted({name for name in header if header.count(name) > 1})
        if missing or unexpected or repeated:
            problems = []
            if missing:
                problems.append("missing " + ", ".join(missing))
            if unexpected:
                problems.append("unexpected " + ", ".join(repr(name) for name in unexpected))
            if repeated:
                problems.append("repeated " + ", ".join(repeated))
            raise SweepError(f"{path}: the columns must be {', '.join(SWEEP_COLUMNS)} "
                             f"({'; '.join(problems)})")
        column = {name: header.index(name) for name in SWEEP_COLUMNS}

        points = {}
        origin = {}
        for line, row in enumerate(rows[1:], start=2):
            if not any(field.strip() for field in row):
                continue
            if len(row) != len(SWEEP_COLUMNS):
                raise SweepError(f"{path} line {line}: {len(row)} fields, {len(SWEEP_COLUMNS)} expected")
            code = _parse_code(path, line, "r0_code", row[column["r0_code"]], R0_CODE_MAX)
            tap = _parse_code(path, line, "tap_code", row[column["tap_code"]], TAP_CODE_MAX)
            temp = _parse_number(path, line, "temp_c", row[column["temp_c"]])
            volts = _parse_number(path, line, "vref_v", row[column["vref_v"]])

            key = (code, tap, temperature_key(temp))
            if key in points and points[key] != volts:
                raise SweepError(f"{path} line {line}: r0_code {code}, tap_code {tap} at {temp:g} C "
                                 f"has two values ({points[key]!r} V on line {origin[key]}, {volts!r} V)")
            points[key] = volts
            origin[key] = line

        sweep = {(code, temp): volts for (code, tap, temp), volts in points.items() if tap == TAP_NOMINAL}
        if not sweep:
            raise SweepError(f"{path}: no point at tap_code {TAP_NOMINAL}, where the sweep is taken")
        return cls(sweep, source=path)

    def write_csv(self, path):
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(SWEEP_COLUMNS)
            for (code, temp), volts in sorted(self.points.items(), key=lambda item: (item[0][1], item[0][0])):
                writer.writerow([code, TAP_NOMINAL, f"{temp:g}", repr(volts)])

    def check(self, codes=None, temps=None):
        present_temps = self.temps
        wanted_temps = sorted({temperature_key(t) for t in temps}) if temps is not None else present_temps
        wanted_codes = sorted(set(codes)) if codes is not None else self.codes

        problems = []
        absent_temps = [t for t in wanted_temps if t not in present_temps]
        if absent_temps:
            problems.append("no point at " + ", ".join(f"{t:g} C" for t in absent_temps))
        if len(wanted_temps) != 3:
            problems.append(f"{len(wanted_temps)} temperatures ({', '.join(f'{t:g}' for t in wanted_temps)} C), "
                            "exactly three are needed")
        if len(wanted_codes) < 3:
            problems.append(f"{len(wanted_codes)} R0 codes, at least three are needed")
        for code in wanted_codes:
            gaps = [t for t in wanted_temps if t in present_temps and (code, t) not in self.points]
            if gaps:
                problems.append(f"R0 code {code} has no point at " + ", ".join(f"{t:g} C" for t in gaps))
        if problems:
            raise SweepError(f"incomplete sweep from {self.source}: " + "; ".join(problems))
        return wanted_codes, wanted_temps


def _parse_number(path, line, name, text):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{path} line {line}: {name} {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{path} line {line}: {name} {text.strip()!r} is not a finite number")
    return value


def _parse_code(path, line, name, text, maximum):
    try:
        value = int(text.strip())
    except ValueError:
        raise SweepError(f"{path} line {line}: {name} {text.strip()!r} is not an integer code") from None
    if not 0 <= value <= maximum:
        raise SweepError(f"{path} line {line}: {name} {value} is outside 0 to {maximum}")
    return value


# COEFFICIENT FIT

@dataclass
class Fit:
    b: np.ndarray               # b[i, j] of C_i = b_i0 + b_i1/R0 + b_i2*ln R0
    codes: list
    temps: list
    coefficients: np.ndarray    # C0, C1, C2 solved for each sweep code
    residuals: np.ndarray       # fitted minus solved C_i for each sweep code

    def at(self, r0_ohm):
        return self.b[:, 0] + self.b[:, 1] / r0_ohm + self.b[:, 2] * math.log(r0_ohm)

    def level(self, r0_ohm, temp_c):
        return float(curve(self.at(r0_ohm), temp_c))

    def inflection_c(self, r0_ohm):
        return inflection_c(self.at(r0_ohm))


def fit_sweep(sweep, codes=None, temps=None):
    codes, temps = sweep.check(codes, temps)
    solved = np.array([solve_curve(temps, [sweep.points[(code, t)] for t in temps]) for code in codes])

    # Fit in R0 relative to code 128 for conditioning, then return to ohm.
    reference = r0_design(DEFAULT_PAIR[0])
    r0 = np.array([r0_design(code) for code in codes])
    basis = np.column_stack([np.ones_like(r0), reference / r0, np.log(r0 / reference)])
    scaled, _, rank, _ = np.linalg.lstsq(basis, solved, rcond=None)
    if rank < 3:
        raise TrimError("the sweep codes do not determine the three b coefficients")

    b = np.empty((3, 3))
    b[:, 0] = scaled[0] - scaled[2] * math.log(reference)
    b[:, 1] = scaled[1] * reference
    b[:, 2] = scaled[2]
    residuals = basis @ scaled - solved
    return Fit(b=b, codes=list(codes), temps=list(temps), coefficients=solved, residuals=residuals)


# INFLECTION PLACEMENT

def place_inflection(fit, temp_c, steps=BISECTION_STEPS):
    """R0 in ohm that puts the fitted inflection at temp_c, and 'low' or 'high' if the range end was taken."""
    goal = math.log(temp_c + KELVIN)

    def excess(r0_ohm):
        return inflection_log(fit.at(r0_ohm)) - goal

    low, high = r0_design(0), r0_design(R0_CODE_MAX)
    excess_low, excess_high = excess(low), excess(high)
    if excess_low == 0:
        return low, None
    if excess_high == 0:
        return high, None
    if (excess_low > 0) == (excess_high > 0):
        return (low, "low") if abs(excess_low) < abs(excess_high) else (high, "high")

    for _ in range(steps):
        middle = 0.5 * (low + high)
        excess_middle = excess(middle)
        if (excess_middle > 0) == (excess_low > 0):
            low, excess_low = middle, excess_middle
        else:
            high = middle
    return 0.5 * (low + high), None


def nearest_code(r0_ohm):
    code = round((r0_ohm - R0_BASE_OHM) / R0_STEP_OHM)
    if code < 0:
        return 0, "low"
    if code > R0_CODE_MAX:
        return R0_CODE_MAX, "high"
    return int(code), None


# MEASUREMENT CACHE

class CachedMeasurement:
    """Keeps every point of one run, so that no point is simulated twice."""

    def __init__(self, measurement):
        self.measurement = measurement
        self.values = {}

    @property
    def points(self):
        return len(self.values)

    def vref(self, r0_code, tap_code, temp_c):
        r0_code, tap_code = int(r0_code), int(tap_code)
        if not 0 <= r0_code <= R0_CODE_MAX or not 0 <= tap_code <= TAP_CODE_MAX:
            raise TrimError(f"code pair ({r0_code}, {tap_code}) is outside the trim ranges")
        key = (r0_code, tap_code, temperature_key(temp_c))
        if key not in self.values:
            volts = float(self.measurement.vref(*key))
            if not math.isfinite(volts):
                raise TrimError(f"vref at ({r0_code}, {tap_code}) and {temp_c:g} C is {volts}")
            self.values[key] = volts
        return self.values[key]


# TAP SEARCH

@dataclass
class Bracket:
    r0_code: int
    temp_c: float
    target_v: float
    low_tap: int
    high_tap: int
    low_v: float
    high_v: float
    fraction: float             # unrounded position between the two taps
    clamp: str = None

    @property
    def position(self):
        return self.low_tap + self.fraction * (self.high_tap - self.low_tap)

    @property
    def tap(self):
        return self.low_tap if self.fraction < 0.5 else self.high_tap

    def level(self, measurement, temp_c):
        if self.fraction == 0.0:
            return measurement.vref(self.r0_code, self.low_tap, temp_c)
        if self.fraction == 1.0:
            return measurement.vref(self.r0_code, self.high_tap, temp_c)
        low = measurement.vref(self.r0_code, self.low_tap, temp_c)
        high = measurement.vref(self.r0_code, self.high_tap, temp_c)
        return low + self.fraction * (high - low)


def search_tap(measurement, r0_code, temp_c, target_v, guess=TAP_NOMINAL):
    """Adjacent taps around target_v, found by doubling steps from the guess, then bisection."""
    def vref(tap):
        return measurement.vref(r0_code, tap, temp_c)

    start = int(min(max(round(guess), 0), TAP_CODE_MAX))
    start_v = vref(start)
    step = 1
    if start_v <= target_v:
        low, low_v = start, start_v
        while True:
            if low == TAP_CODE_MAX:
                below = vref(TAP_CODE_MAX - 1)
                clamp = "high" if low_v < target_v else None
                return Bracket(r0_code, temp_c, target_v, TAP_CODE_MAX - 1, TAP_CODE_MAX, below, low_v, 1.0, clamp)
            high = min(low + step, TAP_CODE_MAX)
            high_v = vref(high)
            if high_v > target_v:
                break
            low, low_v = high, high_v
            step *= 2
    else:
        high, high_v = start, start_v
        while True:
            if high == 0:
                above = vref(1)
                return Bracket(r0_code, temp_c, target_v, 0, 1, high_v, above, 0.0, "low")
            low = max(high - step, 0)
            low_v = vref(low)
            if low_v <= target_v:
                break
            high, high_v = low, low_v
            step *= 2

    while high - low > 1:
        middle = (low + high) // 2
        middle_v = vref(middle)
        if middle_v <= target_v:
            low, low_v = middle, middle_v
        else:
            high, high_v = middle, middle_v
    fraction = (target_v - low_v) / (high_v - low_v)
    return Bracket(r0_code, temp_c, target_v, low, high, low_v, high_v, fraction)


def tap_guess(predicted_v, target_v):
    return TAP_NOMINAL + (target_v / predicted_v - 1.0) / TAP_GAIN


# PROCEDURE

def temperature_grid(step=GRID_STEP, low=INTERVALS[0][0], high=INTERVALS[-1][1]):
    if not 0 < step <= GRID_STEP:
        raise ValueError(f"grid step {step} C must be positive and at most {GRID_STEP} C")
    count = math.ceil((high - low) / step - 1e-9)
    return [temperature_key(low + (high - low) * index / count) for index in range(count + 1)]


def check_intervals(intervals, trim_temp):
    for (low, high), (next_low, _) in zip(intervals, intervals[1:]):
        if next_low != high:
            raise ValueError(f"intervals must be contiguous, {high:g} C is followed by {next_low:g} C")
    for low, high in intervals:
        if not low < high:
            raise ValueError(f"interval [{low:g}, {high:g}] C is empty")
    holders = [index for index, (low, high) in enumerate(intervals) if low <= trim_temp < high]
    if not holders:
        raise ValueError(f"no interval holds the trim temperature {trim_temp:g} C")
    return holders[0]


def run_trim(measurement, sweep=None, intervals=INTERVALS, target_v=TARGET_V, trim_temp=TRIM_TEMP,
             grid_step=GRID_STEP, hysteresis=HYSTERESIS, sweep_codes=SWEEP_CODES, sweep_temps=SWEEP_TEMPS):
    """Trim one part through measurement.vref(r0_code, tap_code, temp_c) and return the report."""
    intervals = [(float(low), float(high)) for low, high in intervals]
    centre = check_intervals(intervals, trim_temp)
    grid = temperature_grid(grid_step, intervals[0][0], intervals[-1][1])
    span = intervals[-1][1] - intervals[0][0]
    cache = CachedMeasurement(measurement)

    # sweep and fit
    if sweep is None:
        sweep = Sweep.measure(cache, sweep_codes, sweep_temps)
        fit = fit_sweep(sweep, sweep_codes, sweep_temps)
    else:
        fit = fit_sweep(sweep)

    # untrimmed part
    default_code, default_tap = DEFAULT_PAIR
    untrimmed = [cache.vref(default_code, default_tap, t) for t in grid]
    untrimmed_vref27 = cache.vref(default_code, default_tap, trim_temp)

    # inflection placement
    placements = []
    for low, high in intervals:
        middle = 0.5 * (low + high)
        r0_exact, range_clamp = place_inflection(fit, middle)
        code, code_clamp = nearest_code(r0_exact)
        placements.append(dict(r0_exact_ohm=r0_exact, r0_code=code, r0_clamp=range_clamp or code_clamp,
                               mid_c=middle, t_inf_exact_c=fit.inflection_c(r0_exact),
                               t_inf_code_c=fit.inflection_c(r0_design(code))))
    codes = [placement["r0_code"] for placement in placements]

    # level at the trim temperature
    brackets = [None] * len(intervals)
    predicted = fit.level(r0_design(codes[centre]), trim_temp)
    brackets[centre] = search_tap(cache, codes[centre], trim_temp, target_v, tap_guess(predicted, target_v))

    # stitches, walking outward
    stitches = []
    for direction in (1, -1):
        index = centre
        while 0 <= index + direction < len(intervals):
            following = index + direction
            boundary = intervals[index][1] if direction > 0 else intervals[index][0]
            current = brackets[index]
            level = current.level(cache, boundary)

            # Correct the fitted level by what the current interval measured,
            # so that the doubling search starts within a few taps.
            scale = 1 + (current.position - TAP_NOMINAL) * TAP_GAIN
            model_current = fit.level(r0_design(codes[index]), boundary) * scale
            predicted = fit.level(r0_design(codes[following]), boundary) * level / model_current
            brackets[following] = search_tap(cache, codes[following], boundary, level, tap_guess(predicted, level))

            chosen_current = cache.vref(codes[index], current.tap, boundary)
            chosen_following = cache.vref(codes[following], brackets[following].tap, boundary)
            stitches.append(dict(boundary_c=boundary, from_interval=index, to_interval=following,
                                 target_v=level, from_v=chosen_current, to_v=chosen_following,
                                 jump_v=chosen_following - chosen_current))
            index = following
    stitches.sort(key=lambda stitch: stitch["boundary_c"])
    taps = [bracket.tap for bracket in brackets]

    # stitched curve, both pairs across every hysteresis band
    rows = []
    for index, (low, high) in enumerate(intervals):
        temps = {t for t in grid if low <= t <= high} | {temperature_key(low), temperature_key(high)}
        if index > 0:
            temps.add(temperature_key(low - hysteresis))
        if index < len(intervals) - 1:
            temps.add(temperature_key(high - hysteresis))
        for t in sorted(temps):
            rows.append(dict(temp_c=t, interval=index, r0_code=codes[index], tap_code=taps[index],
                             vref_v=cache.vref(codes[index], taps[index], t)))
    rows.sort(key=lambda row: (row["temp_c"], row["interval"]))
    stitched = [row["vref_v"] for row in rows]

    # tap steps at the chosen pairs
    tap_steps = []
    for code, tap in zip(codes, taps):
        below = min(tap, TAP_CODE_MAX - 1)
        tap_steps.append(cache.vref(code, below + 1, trim_temp) - cache.vref(code, below, trim_temp))

    interval_rows = []
    for index, ((low, high), placement, bracket) in enumerate(zip(intervals, placements, brackets)):
        interval_rows.append(dict(
            index=index, low_c=low, high_c=high, **placement,
            tap_code=bracket.tap, tap_position=bracket.position, tap_clamp=bracket.clamp,
            target_temp_c=bracket.temp_c, target_v=bracket.target_v,
            r0_low_margin=placement["r0_code"], r0_high_margin=R0_CODE_MAX - placement["r0_code"],
            tap_low_margin=bracket.tap, tap_high_margin=TAP_CODE_MAX - bracket.tap,
            tap_step_v=tap_steps[index]))

    sweep_rows = []
    for code, solved in zip(fit.codes, fit.coefficients):
        sweep_rows.append(dict(r0_code=code, r0_ohm=r0_design(code), c0=solved[0], c1=solved[1], c2=solved[2],
                               t_inf_c=inflection_c(solved) if solved[2] < 0 else math.nan))

    return dict(
        tc_ppm=box_tc_ppm(stitched, span),
        vref27_v=cache.vref(codes[centre], taps[centre], trim_temp),
        vref_min_v=min(stitched), vref_max_v=max(stitched), vref_mean_v=float(np.mean(stitched)),
        untrimmed_vref27_v=untrimmed_vref27,
        untrimmed_tc_ppm=box_tc_ppm(untrimmed, span),
        max_tap_step_v=max(tap_steps),
        points=cache.points,
        target_v=target_v, trim_temp_c=trim_temp, grid_step_c=grid_step, hysteresis_c=hysteresis,
        centre_interval=centre,
        sweep_source=sweep.source, sweep_temps_c=fit.temps,
        b=fit.b.tolist(),
        sweep=sweep_rows,
        sweep_points=[dict(r0_code=code, temp_c=temp, vref_v=volts)
                      for (code, temp), volts in sorted(sweep.points.items())],
        fit_residual_max=np.abs(fit.residuals).max(axis=0).tolist(),
        intervals=interval_rows,
        stitches=stitches,
        curve=rows,
        untrimmed_curve=[dict(temp_c=t, vref_v=v) for t, v in zip(grid, untrimmed)],
    )


# REPORT TEXT

def format_report(report):
    lines = []
    for name in ("tc_ppm", "vref27_v", "vref_min_v", "vref_max_v", "vref_mean_v", "untrimmed_vref27_v",
                 "untrimmed_tc_ppm", "max_tap_step_v", "points", "target_v", "trim_temp_c", "grid_step_c",
                 "hysteresis_c", "centre_interval", "corner_vdd_v", "corner_vref27_v", "simulated_points"):
        if name in report:
            lines.append(f"{name} = {report[name]!r}")
    lines.append(f"sweep: {report['sweep_source']} at {', '.join(f'{t:g}' for t in report['sweep_temps_c'])} C")

    lines += ["", "# FITTED B COEFFICIENTS", "# C_i = b_i0 + b_i1/R0 + b_i2*ln R0, R0 in ohm, C_i in V, V/K, V/K",
              f"{'i':>2} {'b_i0':>16} {'b_i1':>16} {'b_i2':>16} {'max_residual':>14}"]
    for i, (row, residual) in enumerate(zip(report["b"], report["fit_residual_max"])):
        lines.append(f"{i:>2} {row[0]:>16.9e} {row[1]:>16.9e} {row[2]:>16.9e} {residual:>14.3e}")

    lines += ["", "# SWEEP COEFFICIENTS",
              f"{'r0_code':>7} {'r0_ohm':>9} {'c0_v':>14} {'c1_v_k':>14} {'c2_v_k':>14} {'t_inf_c':>9}"]
    for row in report["sweep"]:
        lines.append(f"{row['r0_code']:>7} {row['r0_ohm']:>9.2f} {row['c0']:>14.7e} {row['c1']:>14.7e} "
                     f"{row['c2']:>14.7e} {row['t_inf_c']:>9.2f}")

    lines += ["", "# INTERVALS",
              f"{'k':>2} {'low_c':>6} {'high_c':>6} {'mid_c':>6} {'r0_exact_ohm':>12} {'r0_code':>7} "
              f"{'t_inf_c':>8} {'tap_pos':>9} {'tap_code':>8} {'r0_margins':>10} {'tap_margins':>11} "
              f"{'tap_step_uv':>11} clamp"]
    for row in report["intervals"]:
        clamps = [f"{kind} {row[kind + '_clamp']}" for kind in ("r0", "tap") if row[kind + "_clamp"]]
        lines.append(f"{row['index']:>2} {row['low_c']:>6g} {row['high_c']:>6g} {row['mid_c']:>6g} "
                     f"{row['r0_exact_ohm']:>12.3f} {row['r0_code']:>7} {row['t_inf_code_c']:>8.2f} "
                     f"{row['tap_position']:>9.3f} {row['tap_code']:>8} "
                     f"{row['r0_low_margin']:>4}/{row['r0_high_margin']:<5} "
                     f"{row['tap_low_margin']:>5}/{row['tap_high_margin']:<5} "
                     f"{row['tap_step_v'] * 1e6:>11.2f} {' '.join(clamps) or '-'}")

    lines += ["", "# STITCHES",
              f"{'boundary_c':>10} {'from':>4} {'to':>4} {'target_v':>14} {'from_v':>14} {'to_v':>14} {'jump_uv':>9}"]
    for row in report["stitches"]:
        lines.append(f"{row['boundary_c']:>10g} {row['from_interval']:>4} {row['to_interval']:>4} "
                     f"{row['target_v']:>14.9f} {row['from_v']:>14.9f} {row['to_v']:>14.9f} "
                     f"{row['jump_v'] * 1e6:>9.2f}")

    lines += ["", "# STITCHED CURVE", f"{'temp_c':>8} {'k':>2} {'r0_code':>7} {'tap_code':>8} {'vref_v':>14}"]
    for row in report["curve"]:
        lines.append(f"{row['temp_c']:>8g} {row['interval']:>2} {row['r0_code']:>7} {row['tap_code']:>8} "
                     f"{row['vref_v']:>14.9f}")

    lines += ["", "# UNTRIMMED CURVE", f"# pair {DEFAULT_PAIR[0]}, {DEFAULT_PAIR[1]}", f"{'temp_c':>8} {'vref_v':>14}"]
    for row in report["untrimmed_curve"]:
        lines.append(f"{row['temp_c']:>8g} {row['vref_v']:>14.9f}")
    return "\n".join(lines) + "\n"


def write_report(report, path):
    with open(path, "w") as handle:
        handle.write(format_report(report))
