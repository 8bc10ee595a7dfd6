import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import FS, UNIT_V
from model.measure import MeasureError, Wave, burst, cmrand, inl, linearity, load_pattern, read_wave
from model.patterns import build, json_text

ROOT = Path(__file__).resolve().parents[1]
COUNTS = {"CHARGE_FAST": 20, "CHARGE_SLOW": 5, "SETTLE_FAST": 50, "SETTLE_SLOW": 13}
IDEAL = np.arange(8) * 2 - 7.0


def edge(n, tclk):
    return (np.asarray(n) + 0.5) * tclk


def pump(pattern, delay, slopes_p=IDEAL, slopes_n=IDEAL, bend=0.0, weak_until=None, weak=1.0):
    """Piecewise-linear outputs of an ideal pump turning at a fixed delay after each honoured edge."""
    tclk, codes, first = pattern["tclk"], pattern["codes"], pattern["n_first"]
    times, outp, outn = [0.0], [0.6], [0.6]
    p = n = 0.6
    for clock in range(first, pattern["n_clocks"] + 2):
        times.append(edge(clock, tclk) + delay)
        outp.append(p)
        outn.append(n)
        code = codes[min(clock, len(codes) - 1)]
        scale = weak if weak_until is not None and clock < weak_until else 1.0
        step_p = UNIT_V * slopes_p[code] * scale
        step_n = -UNIT_V * slopes_n[code] * scale
        p += step_p * (1 + bend * (p + step_p / 2 - 0.6))
        n += step_n * (1 + bend * (n + step_n / 2 - 0.6))
    return np.array(times), np.array(outp), np.array(outn)


def sample_grid(breakpoints, stop, tclk, seed=0):
    """Uneven time steps like a transient run, hitting the turning points."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(tclk / 40, tclk / 12, int(4 * stop / (tclk / 40)))
    grid = np.concatenate([[0.0], np.cumsum(steps)])
    grid = np.concatenate([grid[grid < stop], breakpoints[breakpoints < stop], [stop]])
    return np.unique(grid)


def ready_wave(time, pattern, rise=None):
    if rise is None:
        rise = edge(pattern["n_first"] - 1, pattern["tclk"]) + 0.3 * pattern["tclk"]
    return 0.6 * (1 + np.tanh((time - rise) / 10e-12))


def write_wave(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" " + "  ".join(f"{name:<14}" for name in names)]
    lines += [" " + "  ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def burst_figures(wave, pattern):
    figures, errors = burst(wave, pattern)
    assert errors == []
    return figures


def burst_case(range_name="fast", delay=0.12e-9, gain=1.0, noise=0.0, weak_clocks=0, cm_tau=None,
               cm_start=None, ready_rise=None, seed=1):
    pattern = build("burst", range_name, COUNTS)
    tclk = pattern["tclk"]
    weak_until = pattern["n_first"] + weak_clocks if weak_clocks else None
    knots, outp, outn = pump(pattern, delay, weak_until=weak_until, weak=0.9)
    diff = gain * (outp - outn)
    if noise:
        # on the sine only, so the alternation keeps its exact steps
        sine = knots > edge(pattern["sine_first"], tclk)
        diff[sine] += noise * np.random.default_rng(seed).standard_normal(np.count_nonzero(sine))
    time = sample_grid(knots, pattern["t_stop"], tclk)
    diff = np.interp(time, knots, diff)

    common = np.full_like(time, 0.6)
    if cm_tau is not None:
        late = time >= cm_start
        common[~late] = 0.3
        common[late] = 0.6 + 0.05 * np.exp(-(time[late] - cm_start) / cm_tau)
    columns = {"time": time, "v(outp)": common + diff / 2, "v(outn)": common - diff / 2,
               "v(ready)": ready_wave(time, pattern, ready_rise)}
    return Wave(list(columns), np.column_stack(list(columns.values()))), pattern


@pytest.mark.parametrize("range_name, delay", [("fast", 0.12e-9), ("fast", 0.31e-9), ("slow", 0.45e-9)])
def test_turning_delay_of_triangle(range_name, delay):
    wave, pattern = burst_case(range_name, delay)
    figures = burst_figures(wave, pattern)
    assert figures["delay_ps"] == pytest.approx(delay * 1e12, abs=0.5)
    assert figures["gain_fit"] == pytest.approx(1.0, abs=1e-6)
    assert figures["track_pct"] < 1e-4


def test_turning_delay_of_rounded_triangle():
    # a first-order lag of tau rounds every corner and delays the straight parts by exactly tau
    delay, tau = 0.1e-9, 30e-12
    pattern = build("burst", "fast", COUNTS)
    knots, outp, outn = pump(pattern, delay)
    step = 0.25e-12
    time = np.arange(0, pattern["t_stop"], step)
    drive = np.interp(time, knots, outp - outn)
    lagged = np.empty_like(drive)
    alpha = 1 - math.exp(-step / tau)
    value = drive[0]
    for index, sample in enumerate(drive):
        value += alpha * (sample - value)
        lagged[index] = value
    keep = slice(None, None, 20)
    columns = {"time": time[keep], "v(outp)": 0.6 + lagged[keep] / 2, "v(outn)": 0.6 - lagged[keep] / 2,
               "v(ready)": ready_wave(time[keep], pattern)}
    wave = Wave(list(columns), np.column_stack(list(columns.values())))
    figures = burst_figures(wave, pattern)
    assert figures["delay_ps"] == pytest.approx((delay + tau) * 1e12, abs=0.5)

    # the first step starts on a softer corner (from no slope) and is 2.4% long, so the wake takes one more clock
    expected = edge(pattern["n_first"] + 1, pattern["tclk"]) + delay + tau - (pattern["t_en"] + 15e-12)
    assert figures["wake_ns"] == pytest.approx(expected * 1e9, abs=2e-3)


def test_wake_set_by_slope():
    delay = 0.12e-9
    wave, pattern = burst_case(delay=delay, weak_clocks=5, cm_tau=2e-9, cm_start=60e-9)
    expected = edge(pattern["n_first"] + 5, pattern["tclk"]) + delay - (pattern["t_en"] + 15e-12)
    assert burst_figures(wave, pattern)["wake_ns"] == pytest.approx(expected * 1e9, abs=1e-3)


def test_wake_set_by_common_mode():
    start, tau = 120e-9, 25e-9
    wave, pattern = burst_case(cm_tau=tau, cm_start=start)
    last = np.linspace(pattern["t_stop"] - 4 * pattern["tclk"], pattern["t_stop"], 1001)
    final = 0.05 * np.mean(np.exp(-(last - start) / tau))
    settle = start + tau * math.log(0.05 / (3e-3 + final))
    expected = settle - (pattern["t_en"] + 15e-12)
    assert settle > edge(pattern["n_first"], pattern["tclk"])
    assert burst_figures(wave, pattern)["wake_ns"] == pytest.approx(expected * 1e9, abs=0.02)


def test_wake_from_first_honoured_clock():
    delay = 0.2e-9
    wave, pattern = burst_case(delay=delay)
    expected = edge(pattern["n_first"], pattern["tclk"]) + delay - (pattern["t_en"] + 15e-12)
    assert burst_figures(wave, pattern)["wake_ns"] == pytest.approx(expected * 1e9, abs=1e-3)


def test_tracking_error_of_known_noise():
    sigma = 2e-3
    wave, pattern = burst_case(gain=0.97, noise=sigma)
    figures = burst_figures(wave, pattern)
    # noise sits on the turning points, and a mid-segment sample averages two of them
    expected = 100 * sigma / math.sqrt(2) / (0.97 * 2 * FS * UNIT_V / math.sqrt(2))
    assert figures["gain_fit"] == pytest.approx(0.97, abs=0.005)
    assert figures["track_pct"] == pytest.approx(expected, rel=0.15)


def test_unequal_steps_leave_wake_out():
    # up steps 3% larger than down steps never meet the 1% rule; the tracking is still given
    slopes = IDEAL.copy()
    slopes[7] *= 1.03
    pattern = build("burst", "slow", COUNTS)
    knots, outp, outn = pump(pattern, 0.4e-9, slopes, slopes)
    time = sample_grid(knots, pattern["t_stop"], pattern["tclk"])
    columns = {"time": time, "v(outp)": np.interp(time, knots, outp), "v(outn)": np.interp(time, knots, outn),
               "v(ready)": ready_wave(time, pattern)}
    figures, errors = burst(Wave(list(columns), np.column_stack(list(columns.values()))), pattern)
    assert "wake_ns" not in figures and "track_pct" in figures
    assert len(errors) == 1 and "1%" in errors[0]


def test_swapped_outputs_fail():
    wave, pattern = burst_case()
    swapped = Wave(["time", "v(outp)", "v(outn)", "v(ready)"], wave.data[:, [0, 2, 1, 3]])
    with pytest.raises(MeasureError):
        burst(swapped, pattern)


def test_honoured_clock_follows_ready_and_valid():
    # ready well ahead of valid: valid sets the first honoured clock
    early = edge(pattern_first() - 6, 0.5e-9) + 0.1e-9
    wave, pattern = burst_case(ready_rise=early)
    assert burst_figures(wave, pattern)["track_pct"] < 1e-4

    # ready after the edge on which the output first moved: no wake, the tracking stays
    late = edge(pattern_first(), 0.5e-9) + 0.1e-9
    wave, pattern = burst_case(ready_rise=late)
    figures, errors = burst(wave, pattern)
    assert "wake_ns" not in figures and figures["track_pct"] < 1e-4
    assert len(errors) == 1 and "first honoured" in errors[0]


def test_first_step_judged_at_the_fitted_gain():
    # a slope 45% of nominal, as the fast range runs at the slow corner with rounded turns:
    # the first honoured step is 45 mV of the ideal 100 and still counts as that code's step
    wave, pattern = burst_case(gain=0.45)
    figures = burst_figures(wave, pattern)
    assert figures["gain_fit"] == pytest.approx(0.45, abs=1e-6)
    assert "wake_ns" in figures

    # the same slope, honoured one clock late, still fails
    figures, errors = burst(wave, dict(pattern, n_first=pattern["n_first"] + 1))
    assert "wake_ns" not in figures and "first honoured" in errors[0]


def test_output_moving_before_its_clock_fails():
    wave, pattern = burst_case()
    pattern = dict(pattern, n_first=pattern["n_first"] + 1)
    figures, errors = burst(wave, pattern)
    assert "wake_ns" not in figures
    assert len(errors) == 1 and "first honoured" in errors[0]


def flat_alternation(wave, pattern):
    """The same run with the output held through the alternation, as when the switch gates do
    not follow the code there."""
    tclk = pattern["tclk"]
    time = wave.time
    held = (time > edge(pattern["alt_first"] - 1, tclk)) & (time < edge(pattern["alt_last"] + 1, tclk))
    data = wave.data.copy()
    for index in (1, 2):
        data[held, index] = np.interp(edge(pattern["alt_first"] - 1, tclk), time, wave.data[:, index])
    return Wave(wave.names, data)


@pytest.mark.parametrize("delay", [0.12e-9, 0.37e-9])
def test_tracking_at_best_delay_without_turning_points(delay):
    wave, pattern = burst_case(delay=delay, gain=0.9)
    figures, errors = burst(flat_alternation(wave, pattern), pattern)
    assert "wake_ns" not in figures
    assert figures["delay_ps"] == pytest.approx(delay * 1e12, abs=5.1)
    assert figures["gain_fit"] == pytest.approx(0.9, abs=0.01)
    assert figures["track_pct"] < 0.5
    assert len(errors) == 2 and "turning point" in errors[0] and "no wake_ns" in errors[1]


def test_broken_burst_gives_failing_tracking():
    # an output that integrates another code than its own: no turning points, and the least
    # error over every delay is still far above the limits
    wave, pattern = burst_case()
    other = dict(pattern, codes=list(np.roll(pattern["codes"], 12)))
    broken = flat_alternation(*burst_case(delay=0.2e-9)[:1], pattern)
    figures, errors = burst(broken, other)
    assert "wake_ns" not in figures
    assert figures["track_pct"] > 50


def test_burst_against_its_code_at_every_delay_fails():
    wave, pattern = burst_case()
    swapped = Wave(["time", "v(outp)", "v(outn)", "v(ready)"], wave.data[:, [0, 2, 1, 3]])
    with pytest.raises(MeasureError, match="against its code"):
        burst(flat_alternation(swapped, pattern), pattern)


def pattern_first():
    return build("burst", "fast", COUNTS)["n_first"]


def inl_wave(slopes_p=IDEAL, slopes_n=IDEAL, bend=0.0, range_name="fast"):
    pattern = build("inl", range_name, COUNTS)
    delay = 0.1 * pattern["tclk"]
    knots, outp, outn = pump(pattern, delay, slopes_p, slopes_n, bend)
    time = sample_grid(knots, pattern["t_stop"], pattern["tclk"])
    columns = {"time": time, "v(outp)": np.interp(time, knots, outp), "v(outn)": np.interp(time, knots, outn),
               "v(ready)": ready_wave(time, pattern)}
    return Wave(list(columns), np.column_stack(list(columns.values()))), pattern


def bent_inl(delta):
    # least-squares line through the eight slopes, one of them (level 3) off by delta units
    residual = delta * (1 - 1 / 8 - 9 / 168)
    return residual / (2 * (1 + 3 * delta / 168))


def test_inl_ideal():
    wave, pattern = inl_wave()
    figures = inl(wave, pattern)
    assert figures["inl_lsb"] < 1e-6
    assert figures["updown_pct"] < 1e-6


def test_inl_one_bent_code_outp_worse():
    bent_p = IDEAL.copy()
    bent_p[5] += 0.1
    bent_n = IDEAL.copy()
    bent_n[2] -= 0.04
    wave, pattern = inl_wave(bent_p, bent_n)
    figures = inl(wave, pattern)
    assert figures["inl_outp_lsb"] == pytest.approx(bent_inl(0.1), rel=1e-3)
    assert figures["inl_outn_lsb"] == pytest.approx(bent_inl(0.04), rel=1e-3)
    assert figures["inl_lsb"] == figures["inl_outp_lsb"]


def test_inl_one_bent_code_outn_worse():
    bent_p = IDEAL.copy()
    bent_p[5] += 0.04
    bent_n = IDEAL.copy()
    bent_n[2] -= 0.1
    wave, pattern = inl_wave(bent_p, bent_n, range_name="slow")
    figures = inl(wave, pattern)
    assert figures["inl_outn_lsb"] == pytest.approx(bent_inl(0.1), rel=1e-3)
    assert figures["inl_lsb"] == figures["inl_outn_lsb"]


def test_inl_slope_falling_with_voltage():
    # slope gains 10% per volt about 0.6 V: the worst point is code 0 or 7 at an edge of the window
    wave, pattern = inl_wave(bend=0.1)
    figures = inl(wave, pattern)
    assert figures["inl_outp_lsb"] == pytest.approx(7 * 0.1 * 0.15 / 2, rel=0.02)
    assert figures["inl_outn_lsb"] == pytest.approx(7 * 0.1 * 0.15 / 2, rel=0.02)


def test_unit_step_of_a_smaller_slope():
    # every slope 17% short of the ideal unit on outp and 3% on outn, as an extra load would make them
    figures = inl(*inl_wave(IDEAL * 0.83, IDEAL * 0.97))
    assert figures["unit_outp_mv"] == pytest.approx(1e3 * UNIT_V * 0.83, rel=1e-3)
    assert figures["unit_outn_mv"] == pytest.approx(1e3 * UNIT_V * 0.97, rel=1e-3)
    assert figures["inl_lsb"] < 1e-6


def test_updown_both_orders():
    up_p = IDEAL.copy()
    up_p[7], up_p[0] = 7 * 1.01, -7 * 0.99
    up_n = IDEAL.copy()
    up_n[7], up_n[0] = 7 * 0.997, -7 * 1.003
    figures = inl(*inl_wave(up_p, up_n))
    assert figures["updown_outp_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figures["updown_outn_pct"] == pytest.approx(0.6, rel=1e-3)
    assert figures["updown_pct"] == figures["updown_outp_pct"]

    figures = inl(*inl_wave(up_n, up_p))
    assert figures["updown_pct"] == figures["updown_outn_pct"] == pytest.approx(2.0, rel=1e-3)


def test_inl_window_not_covered_fails():
    with pytest.raises(MeasureError, match="window"):
        inl(*inl_wave(IDEAL * 0.5))


def test_linearity_of_table():
    voltages = 7
    table = {code: np.full(voltages, 2 * code - 7.0) for code in range(8)}
    table[3] = table[3] + np.array([0, 0, 0, 0.2, 0, 0, 0])
    inl_lsb, updown, _ = linearity(table)
    average_shift = 0.2 / 7
    residual = 0.2 - average_shift * (1 / 8 + 1 / 168)
    assert inl_lsb == pytest.approx(residual / (2 * (1 - average_shift / 168)), rel=1e-9)
    assert updown == 0


def cmrand_case(vcm_name="v(vcm)", bump=7e-3):
    pattern = build("cmrand", "fast", COUNTS)
    tclk = pattern["tclk"]
    knots, outp, outn = pump(pattern, 0.1e-9)
    time = sample_grid(knots, pattern["t_stop"], tclk)
    ready = ready_wave(time, pattern)
    rise = edge(pattern["n_first"] - 1, tclk) + 0.3 * tclk
    centre = edge(pattern["n_first"] + 100, tclk)

    # a large dip before ready is not counted, the bump after it is
    common = 0.6 - 0.05 * np.exp(-((time - (rise - 20e-9)) / 2e-9) ** 2)
    common += bump * np.exp(-((time - centre) / 3e-9) ** 2)
    vcm = 0.6 + 0.5e-3 * np.sin(2 * np.pi * time / 37e-9)
    columns = {"time": time, "v(outp)": common + np.interp(time, knots, outp) - 0.6,
               "v(outn)": common + np.interp(time, knots, outn) - 0.6, vcm_name: vcm, "v(ready)": ready}
    wave = Wave(list(columns), np.column_stack(list(columns.values())))
    expected = np.max(np.abs(common - vcm)[time > rise]) * 1e3
    return wave, pattern, expected


@pytest.mark.parametrize("vcm_name", ["v(vcm)", "v(xsys.vcm)"])
def test_cm_excursion(vcm_name):
    wave, pattern, expected = cmrand_case(vcm_name)
    figure = cmrand(wave, pattern)["excursion_mv"]
    assert figure == pytest.approx(expected, abs=0.01)
    assert 6.5 < figure < 7.6


def test_cmrand_integral_check():
    wave, pattern, _ = cmrand_case()
    first = pattern["random_first"]
    pattern["codes"][first:first + 10] = [7] * 10
    with pytest.raises(MeasureError, match="beyond FS"):
        cmrand(wave, pattern)


def test_read_wave(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, {"time": np.array([0, 1e-9, 1e-9, 2e-9]), "v(outp)": np.array([0.6, 0.7, 0.7, 0.8])})
    wave = read_wave(path)
    assert wave.column("outp")[1] == 0.7
    assert wave.column("v(outp)")[3] == 0.8
    with pytest.raises(MeasureError, match="no column"):
        wave.column("outn")
    with pytest.raises(MeasureError, match="outside"):
        wave.at(wave.column("outp"), [3e-9])


@pytest.mark.parametrize("text, reason", [
    (" time v(outp)\n 0 0.6\n 1e-9 0.6x\n 2e-9 0.7\n", "garbled"),
    (" time v(outp)\n 0 0.6\n 1e-9\n 2e-9 0.7\n", "fields"),
    (" time v(outp)\n 0 0.6\n 1e-9 nan\n 2e-9 0.7\n", "non-finite"),
    (" time v(outp)\n 0 0.6\n 2e-9 0.6\n 1e-9 0.7\n", "backwards"),
    (" v(outp) time\n 0 0.6\n 1e-9 0.7\n 2e-9 0.7\n", "header"),
    (" time v(outp)\n 0 0.6\n", "fewer"),
])
def test_read_wave_rejects(tmp_path, text, reason):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        read_wave(path)
    with pytest.raises(MeasureError, match="cannot read"):
        read_wave(tmp_path / "absent.txt")


def test_load_pattern_checks(tmp_path):
    path = tmp_path / "inl_fast.json"
    path.write_text(json_text(build("inl", "fast", COUNTS)))
    assert load_pattern(path, "inl", "fast")["n_first"] == 4 * COUNTS["SETTLE_FAST"]
    with pytest.raises(MeasureError, match="expected"):
        load_pattern(path, "inl", "slow")
    path.write_text(path.read_text().replace('"segments"', '"sections"'))
    with pytest.raises(MeasureError, match="segments"):
        load_pattern(path, "inl", "fast")
    path.write_text('{"bench": "inl", "range": "fast", ')
    with pytest.raises(MeasureError, match="json"):
        load_pattern(path, "inl", "fast")


def run_post(bench, project, signoff_dir, fast="1"):
    environment = dict(os.environ, SIGNOFF_DIR=str(signoff_dir), SIGNOFF_FAST=fast)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / f"{bench}.py")],
                          cwd=project, env=environment, capture_output=True, text=True, timeout=120)


def post_project(tmp_path, bench, wave, pattern):
    project = tmp_path / "project"
    (project / "build" / "patterns").mkdir(parents=True)
    (project / "build" / "patterns" / f"{bench}_{pattern['range']}.json").write_text(json_text(pattern))
    run = tmp_path / "run"
    run.mkdir()
    write_wave(run / "wave.txt", {name: wave.data[:, index] for index, name in enumerate(wave.names)})
    return project, run


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.mark.parametrize("bench, case, names", [
    ("burst", lambda: burst_case(), ["wake_ns", "track_pct", "gain_fit", "delay_ps"]),
    ("inl", lambda: inl_wave(), ["inl_lsb", "updown_pct", "inl_outp_lsb", "inl_outn_lsb",
                                 "updown_outp_pct", "updown_outn_pct", "unit_outp_mv", "unit_outn_mv"]),
    ("cmrand", lambda: cmrand_case()[:2], ["excursion_mv"]),
])
def test_post_wrappers(tmp_path, bench, case, names):
    wave, pattern = case()
    project, run = post_project(tmp_path, bench, wave, pattern)
    result = run_post(bench, project, run)
    assert result.returncode == 0, result.stderr
    assert list(figures_of(result.stdout)) == names

    # the other range has no pattern file here
    result = run_post(bench, project, run, fast="0")
    assert result.returncode != 0 and result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1

    result = run_post(bench, project, run, fast="yes")
    assert result.returncode != 0 and result.stdout == ""

    wave_text = (run / "wave.txt").read_text().splitlines()
    wave_text[5] = wave_text[5].replace("e", "q", 1)
    (run / "wave.txt").write_text("\n".join(wave_text) + "\n")
    result = run_post(bench, project, run)
    assert result.returncode != 0 and result.stdout == ""
    assert "garbled" in result.stderr

    (run / "wave.txt").unlink()
    result = run_post(bench, project, run)
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_post_wrapper_missing_column(tmp_path):
    wave, pattern = burst_case()
    keep = [0, 1, 2]
    project, run = post_project(tmp_path, "burst", Wave([wave.names[i] for i in keep], wave.data[:, keep]), pattern)
    result = run_post("burst", project, run)
    assert result.returncode != 0 and result.stdout == ""
    assert "no column ready" in result.stderr
