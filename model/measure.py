import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from model import FS, MAX_LEVEL, UNIT_V, slope_units

EN_CROSSING = 15e-12
WAKE_STEP_TOLERANCE = 0.01
WAKE_CM_BAND = 3e-3
FINAL_CLOCKS = 4
INL_VOLTAGES = np.round(np.arange(0.45, 0.7501, 0.05), 3)
TURN_CLOCKS = 8


class MeasureError(Exception):
    pass


def _base_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


class Wave:
    """Columns of an ngspice wrdata file, looked up by node name with or without v()."""

    def __init__(self, names, data, source="wave"):
        self.names = list(names)
        self.data = data
        self.source = source
        self.time = data[:, 0]

    def column(self, *names):
        bases = [_base_name(column) for column in self.names]
        for name in names:
            if _base_name(name) in bases:
                return self.data[:, bases.index(_base_name(name))]
        raise MeasureError(f"{self.source}: no column {' or '.join(names)} (has {' '.join(self.names)})")

    def at(self, values, times):
        times = np.asarray(times, dtype=float)
        if np.any(times < self.time[0]) or np.any(times > self.time[-1]):
            raise MeasureError(f"{self.source}: sample time outside the simulated "
                               f"{self.time[0]:.4g} to {self.time[-1]:.4g} s")
        return np.interp(times, self.time, values)


def read_wave(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")

    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise MeasureError(f"{path}: header does not start with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: garbled number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value")
        rows.append(row)

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    if data[-1, 0] <= data[0, 0]:
        raise MeasureError(f"{path}: zero time span")
    return Wave(names, data, str(path))


PATTERN_KEYS = {
    "burst": ("tclk", "t_en", "n_en", "n_first", "n_clocks", "t_stop", "codes",
              "alt_first", "alt_last", "sine_first", "sine_last"),
    "inl": ("tclk", "n_first", "n_clocks", "t_stop", "codes", "segments"),
    "cmrand": ("tclk", "n_first", "n_clocks", "t_stop", "codes", "random_first", "random_last"),
}


def load_pattern(path, bench, range_name):
    path = Path(path)
    try:
        pattern = json.loads(path.read_text())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except ValueError as error:
        raise MeasureError(f"{path}: not valid json ({error})") from None
    if not isinstance(pattern, dict):
        raise MeasureError(f"{path}: not a json object")
    if pattern.get("bench") != bench or pattern.get("range") != range_name:
        raise MeasureError(f"{path}: holds {pattern.get('bench')} {pattern.get('range')}, "
                           f"expected {bench} {range_name}")
    for key in PATTERN_KEYS.get(bench, ()):
        if pattern.get(key) is None:
            raise MeasureError(f"{path}: key {key} missing")
    codes = pattern.get("codes")
    if codes is not None:
        if (not isinstance(codes, list) or len(codes) != pattern.get("n_clocks")
                or not all(isinstance(code, int) and 0 <= code <= MAX_LEVEL for code in codes)):
            raise MeasureError(f"{path}: codes are not n_clocks integers in 0..7")
    return pattern


def edge(n, tclk):
    """Start of rising clock edge n."""
    return (np.asarray(n) + 0.5) * tclk


def _crossing_up(time, values, threshold, after):
    above = values >= threshold
    candidates = np.nonzero(above[1:] & ~above[:-1] & (time[1:] > after))[0]
    if len(candidates) == 0:
        return None
    index = candidates[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def ready_time(wave, pattern):
    """Rising crossing of ready at half its high level, after en."""
    ready = wave.column("ready")
    high = ready.max()
    if high < 0.3:
        raise MeasureError("ready never rose")
    start = pattern["t_en"] if pattern.get("t_en") is not None else wave.time[0]
    rise = _crossing_up(wave.time, ready, high / 2, start)
    if rise is None:
        raise MeasureError("ready never rose after en")
    return rise


def honoured_clock(wave, diff, pattern, delay, gain=1.0):
    """First clock whose code is honoured by the pin rule (valid high at the edge, ready risen
    before it), checked against the output: no step before it, a step of its code's size on it,
    both at the gain that the sine's fit gives (the slope's own scale)."""
    tclk = pattern["tclk"]
    rise = ready_time(wave, pattern)
    after_ready = math.floor(rise / tclk - 0.5) + 1
    first = max(pattern["n_first"], after_ready)
    if first >= pattern["alt_last"] - TURN_CLOCKS:
        raise MeasureError(f"ready rose at {rise * 1e9:.3f} ns, too late for the alternation")

    samples = wave.at(diff, edge(np.arange(first - 1, first + 2), tclk) + delay)
    before, step = np.diff(samples)
    expected = gain * 2 * UNIT_V * slope_units(pattern["codes"][first])
    if abs(before) > 0.25 * abs(expected) or abs(step - expected) > 0.5 * abs(expected):
        raise MeasureError(f"output steps {before * 1e3:.1f} and {step * 1e3:.1f} mV about clock {first}, "
                           f"where ready and valid make it the first honoured clock ({expected * 1e3:.1f} mV)")
    return first


def _line_fit(wave, values, start, stop, origin, points=41):
    grid = np.linspace(start, stop, points)
    return np.polyfit(grid - origin, wave.at(values, grid), 1)


def turning_delay(wave, diff, pattern):
    """Turning point of the alternation after each rising edge, as a delay from the edge."""
    tclk = pattern["tclk"]
    codes = pattern["codes"]
    last = pattern["alt_last"]
    clocks = list(range(last - TURN_CLOCKS + 1, last + 1))
    if clocks[0] - 1 < pattern["alt_first"]:
        raise MeasureError("alternation shorter than nine clocks")

    rough = {}
    for n in clocks:
        rising = slope_units(codes[n]) > slope_units(codes[n - 1])
        if slope_units(codes[n]) == slope_units(codes[n - 1]):
            raise MeasureError(f"alternation holds clock {n} at the code of clock {n - 1}")
        grid = np.linspace(edge(n, tclk) - tclk / 8, edge(n, tclk) + 7 * tclk / 8, 201)
        samples = wave.at(diff, grid)
        index = int(np.argmin(samples) if rising else np.argmax(samples))
        if index in (0, len(grid) - 1):
            raise MeasureError(f"no turning point within a clock of edge {n}")
        rough[n] = grid[index]
    rough_delay = float(np.median([rough[n] - edge(n, tclk) for n in clocks]))

    origin = edge(clocks[0], tclk)
    lines = {}
    for n in clocks:
        start = rough[n]
        stop = rough.get(n + 1, edge(n + 1, tclk) + rough_delay)
        span = stop - start
        lines[n] = _line_fit(wave, diff, start + span / 4, stop - span / 4, origin)

    delays = []
    for n in clocks[1:]:
        (slope_before, offset_before), (slope_after, offset_after) = lines[n - 1], lines[n]
        if slope_before == slope_after:
            raise MeasureError(f"parallel lines at edge {n}")
        turn = origin + (offset_after - offset_before) / (slope_before - slope_after)
        if not edge(n, tclk) - tclk / 8 <= turn <= edge(n, tclk) + 7 * tclk / 8:
            raise MeasureError(f"turning point of edge {n} falls outside its clock")
        delays.append(turn - edge(n, tclk))
    return float(np.mean(delays))


def wake_slope_time(wave, diff, pattern, delay):
    """Start of the first clock from which every alternation step is within 1% of its mean size."""
    tclk = pattern["tclk"]
    codes = pattern["codes"]
    first = pattern["n_en"]

    # the last clock's step ends on the corner into the sine, which is rounded differently
    # from the alternation's own corners, so it is neither judged nor averaged
    last = pattern["alt_last"] - 1
    clocks = np.arange(first, last + 1)
    samples = wave.at(diff, edge(np.arange(first, last + 2), tclk) + delay)
    steps = np.diff(samples)
    reference = np.mean(np.abs(steps[-TURN_CLOCKS:]))
    if reference <= 0:
        raise MeasureError("alternation made no steps")
    expected = np.sign([slope_units(codes[n]) for n in clocks]) * reference
    bad = np.nonzero(np.abs(steps - expected) > WAKE_STEP_TOLERANCE * reference)[0]
    start = 0 if len(bad) == 0 else bad[-1] + 1
    if start >= len(clocks):
        raise MeasureError("the last alternation step is off by more than 1%")
    if start == 0:
        raise MeasureError("steps already within 1% at en, the run does not start from power-down")
    return edge(clocks[start], tclk) + delay


def wake_cm_time(wave, pattern, start):
    """Time after which the output common mode stays within 3 mV of its final value."""
    tclk = pattern["tclk"]
    t_stop = min(pattern["t_stop"], wave.time[-1])
    common = (wave.column("outp") + wave.column("outn")) / 2
    final = np.mean(wave.at(common, np.linspace(t_stop - FINAL_CLOCKS * tclk, t_stop, 400)))
    grid = np.arange(start, t_stop, tclk / 50)
    outside = np.abs(wave.at(common, grid) - final) > WAKE_CM_BAND
    if outside[-1]:
        raise MeasureError("common mode is not within 3 mV of its final value at the end of the run")
    if not outside.any():
        return start
    return grid[np.nonzero(outside)[0][-1] + 1]


def tracking(wave, diff, pattern, delay):
    """Least-squares gain and offset fit of the sine against its ideal integral; rms error in % of FS rms."""
    tclk = pattern["tclk"]
    codes = np.asarray(pattern["codes"])
    first, last = pattern["sine_first"], pattern["sine_last"]
    clocks = np.arange(first, last + 1)

    # sampled half a clock after each turning point, away from the rounded corners, and
    # compared with the ideal integral at the same instant (the trapezoid's midpoint)
    measured = wave.at(diff, edge(clocks, tclk) + delay + tclk / 2)
    slopes = 2 * codes[clocks] - MAX_LEVEL
    ideal = 2 * UNIT_V * (np.cumsum(slopes) - slopes / 2)

    matrix = np.column_stack([ideal, np.ones_like(ideal)])
    (gain, offset), *_ = np.linalg.lstsq(matrix, measured, rcond=None)
    if gain <= 0:
        raise MeasureError(f"fitted gain {gain:.3g} is not positive, the output runs against its code")
    residual = measured - (gain * ideal + offset)
    full_scale_rms = gain * 2 * FS * UNIT_V / math.sqrt(2)
    return 100 * math.sqrt(np.mean(residual ** 2)) / full_scale_rms, float(gain)


def best_delay(wave, diff, pattern, points=100):
    """Delay after the rising edge, within one clock, at which the sine tracks its ideal integral
    best. It stands in for the turning delay when the alternation has no clean turning points,
    so the tracking error given then is the least that any delay allows."""
    grid = np.arange(points) * pattern["tclk"] / points
    errors = []
    for delay in grid:
        try:
            errors.append(tracking(wave, diff, pattern, delay)[0])
        except MeasureError:
            errors.append(math.inf)
    if not np.isfinite(errors).any():
        raise MeasureError("the sine runs against its code at every delay")
    return float(grid[int(np.argmin(errors))])


def burst(wave, pattern):
    """Wake time and tracking of the burst. Each figure stands alone: a wake that never meets its
    rule, or a first honoured clock that does not match the pattern, leaves wake_ns out (with the
    reason in the returned errors), and an alternation with no clean turning points leaves the
    tracking to the best delay; the tracking is kept in every case."""
    diff = wave.column("outp") - wave.column("outn")
    wave.column("ready")
    errors = []
    try:
        delay = turning_delay(wave, diff, pattern)
    except MeasureError as error:
        delay = None
        errors.append(f"tracking at the best delay: {error}")
    if delay is None:
        delay = best_delay(wave, diff, pattern)

    track, gain = tracking(wave, diff, pattern, delay)
    figures = {"track_pct": track, "gain_fit": gain, "delay_ps": delay * 1e12}
    en_time = pattern["t_en"] + EN_CROSSING
    try:
        if errors:
            raise MeasureError("the alternation has no turning points to judge the wake by")
        honoured_clock(wave, diff, pattern, delay, gain)
        slope_time = wake_slope_time(wave, diff, pattern, delay)
        cm_time = wake_cm_time(wave, pattern, en_time)
    except MeasureError as error:
        errors.append(f"no wake_ns: {error}")
    else:
        figures = {"wake_ns": (max(slope_time, cm_time) - en_time) * 1e9, **figures}
    return figures, errors


def slope_table(wave, values, pattern):
    """Step per clock (V) of each code at 0.45..0.75 V, sampled half a clock after each edge."""
    tclk = pattern["tclk"]
    table = {}
    for segment in pattern["segments"]:
        code, first, last = segment["code"], segment["first"], segment["last"]
        if last - first < 2:
            raise MeasureError(f"segment of code {code} is shorter than three clocks")

        # only steps with both ends inside the segment, so no step straddles a code change
        samples = wave.at(values, edge(np.arange(first, last + 1), tclk) + tclk / 2)
        steps = np.diff(samples)
        middle = (samples[1:] + samples[:-1]) / 2
        order = np.argsort(middle)
        middle, steps = middle[order], steps[order]
        if middle[0] > INL_VOLTAGES[0] or middle[-1] < INL_VOLTAGES[-1]:
            raise MeasureError(f"code {code} covers {middle[0]:.3f} to {middle[-1]:.3f} V, "
                               f"not the window {INL_VOLTAGES[0]} to {INL_VOLTAGES[-1]} V")
        if code in table:
            raise MeasureError(f"code {code} has two segments")
        table[code] = np.interp(INL_VOLTAGES, middle, steps)
    if sorted(table) != list(range(MAX_LEVEL + 1)):
        raise MeasureError(f"segments cover codes {sorted(table)}, not 0..7")
    return table


def linearity(table):
    """INL (LSB) of a slope table against the best straight line through the mean slopes against
    2k - 7, up/down mismatch (%), and the unit step per clock (V), the gradient of that line, which
    holds the outputs' own capacitance besides the load."""
    codes = np.arange(MAX_LEVEL + 1)
    level = 2 * codes - MAX_LEVEL
    slopes = np.array([table[code] for code in codes])
    average = slopes.mean(axis=1)
    gradient, offset = np.polyfit(level, average, 1)
    lsb = abs(2 * gradient)
    if lsb == 0:
        raise MeasureError("slopes do not change with the code")
    line = gradient * level + offset
    inl = np.max(np.abs(slopes - line[:, None])) / lsb
    up, down = abs(average[MAX_LEVEL]), abs(average[0])
    updown = abs(up - down) / ((up + down) / 2) * 100
    return float(inl), float(updown), abs(float(gradient))


def inl(wave, pattern):
    figures = {}
    for side in ("outp", "outn"):
        figures[side] = linearity(slope_table(wave, wave.column(side), pattern))
    return {
        "inl_lsb": max(figures["outp"][0], figures["outn"][0]),
        "updown_pct": max(figures["outp"][1], figures["outn"][1]),
        "inl_outp_lsb": figures["outp"][0],
        "inl_outn_lsb": figures["outn"][0],
        "updown_outp_pct": figures["outp"][1],
        "updown_outn_pct": figures["outn"][1],
        "unit_outp_mv": 1e3 * figures["outp"][2],
        "unit_outn_mv": 1e3 * figures["outn"][2],
    }


def cmrand(wave, pattern):
    codes = np.asarray(pattern["codes"][pattern["random_first"]:pattern["random_last"] + 1])
    peak = np.max(np.abs(np.cumsum(2 * codes - MAX_LEVEL)))
    if peak > FS:
        raise MeasureError(f"ideal integral of the codes reaches {peak:.2f} units, beyond FS")

    rise = ready_time(wave, pattern)
    error = (wave.column("outp") + wave.column("outn")) / 2 - wave.column("vcm", "xsys.vcm")
    after = wave.time > rise
    if not after.any():
        raise MeasureError("no samples after ready")
    at_rise = np.abs(wave.at(error, [rise]))[0]
    return {"excursion_mv": 1e3 * max(at_rise, float(np.max(np.abs(error[after]))))}


MEASURES = {"burst": burst, "inl": inl, "cmrand": cmrand}


def post_main(bench, environ=None):
    """Command-line post-processing of one bench: figures as 'name = value', non-zero exit on any fault."""
    environ = os.environ if environ is None else environ
    try:
        signoff_dir = environ.get("SIGNOFF_DIR")
        if not signoff_dir:
            raise MeasureError("SIGNOFF_DIR is not set")
        # signoff writes the parameter as the row gave it, 1 or 1.0
        fast = environ.get("SIGNOFF_FAST")
        if fast not in ("0", "1", "0.0", "1.0"):
            raise MeasureError(f"SIGNOFF_FAST is {fast!r}, not 0 or 1")
        range_name = "fast" if float(fast) == 1 else "slow"
        pattern = load_pattern(Path("build/patterns") / f"{bench}_{range_name}.json", bench, range_name)
        wave = read_wave(Path(signoff_dir) / "wave.txt")
        figures = MEASURES[bench](wave, pattern)
        errors = []
        if isinstance(figures, tuple):
            figures, errors = figures
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{bench}: {name} is not finite", file=sys.stderr)
            return 1
    for error in errors:
        print(f"{bench}: {error}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
