import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from model import A_PRODUCT, FS, RANGES, TCLK, UNIT_V, slope_units
from model.encoder import encode, integral

BENCHES = ("burst", "cmrand", "inl", "power", "pd")
SEQUENCER = Path(__file__).resolve().parent.parent / "rtl" / "rs_sequencer.sv"
COUNT_NAMES = ("CHARGE_FAST", "CHARGE_SLOW", "SETTLE_FAST", "SETTLE_SLOW")

# clocks from the en edge to the sequencer's first tick edge: two synchronizer stages and the
# divider's first count, taken from the driver's simulation
SYNC_CLOCKS = 4
CLOCKS_PER_TICK = 4
# the driver flops the neutral request at the edge after the sequencer moves it and takes ready
# from that flop one edge later, so the first honoured code comes one clock after SETTLE ends
READY_CLOCKS = 1

EDGE = 30e-12
# en rises 5 ns after the supply ramp ends
N_EN = {"fast": 50, "slow": 13}

BURST_ALTERNATION = 16
BURST_SINE = 200
BURST_SINE_PERIOD = 48
MARGIN = 4
MARGIN_CODES = (4, 3)
CMRAND_CLOCKS = 200
CMRAND_SEED = 1
CMRAND_PEAK = 0.9
INL_ALTERNATION = 16
INL_ORDER = (7, 0, 6, 1, 5, 2, 4, 3)
# clocks past the turning level for the weak codes 3 and 4, whose slope is one unit. mismatch
# changes a code's slope by a few percent of the small difference between its P and N currents,
# so these codes, held for about 90 clocks at the end of the sweep, walk the furthest from the
# ideal path; in the fast range 2 of 20 samples at tt left code 3 short of the window by up to
# 10 mV with one clock, and seven clocks carry them as far past the turn as the steep codes go
INL_WEAK_PAST = {"fast": 7, "slow": 1}
# turning levels about the 0.6 V start, in whole units so the crossings are compared exactly.
# slow range: 0.35 and 0.85 V, which covers the window at a 15% low slope. fast range: 0.30 and
# 0.90 V, because there the slope runs about 16% below UNIT_V and mismatch moves the centre of a
# segment by up to 62 mV over 20 samples at tt, so 0.25 V of ideal swing left 4 of 20 samples
# short of the window. the slow range keeps 0.25 V: a deeper turn puts the far side's sources
# further into triode, and their switch nodes then take longer to recover after the reversal
INL_LIMIT_UNITS = {"fast": round(0.30 / UNIT_V), "slow": round(0.25 / UNIT_V)}
POWER_ALTERNATION = 64

# power-down bench: en low with the clock running, then a wake that is cut short by a stopped
# clock and en falling; each phase is measured over its last 50 ns. The clock runs only around
# those events, and each phase first settles for 5 us, because the gate lines that are clamped
# to vdd draw a subthreshold tail of about C nkT/q / t
PD_SETTLE = 5e-6
PD_TIMES = {"t_clock_on": PD_SETTLE - 70e-9, "t_first": PD_SETTLE, "t_wake": PD_SETTLE + 5e-9,
            "t_clock_stop": PD_SETTLE + 30e-9, "t_en_fall": PD_SETTLE + 35e-9,
            "t_stop": 2 * PD_SETTLE + 35e-9}

# the core bench (inl) holds neither driver nor sequencer. It starts settled, from the
# operating point of the reset state with the bias up, release reset_cm at once, and give the
# common-mode loop the sequencer's SETTLE count before ready. The switch gates come from kit
# inverters with the driver's clock-to-gate latency, every switch turning on 25 ps before its
# partner turns off, and the quads alternate in the neutral state for the last clocks before
# ready as the driver's do.
CORE_BENCHES = ("inl",)
CORE_RCM_RELEASE = 2e-9
WARM_CLOCKS = 16
GATE_LATENCY = 150e-12
GATE_OVERLAP = 25e-12


class PatternError(Exception):
    pass


def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def _verilog_number(literal):
    literal = literal.strip().replace("_", "")
    match = re.fullmatch(r"(?:\d*\s*'[sS]?([dDhHbBoO]))?\s*([0-9a-fA-F]+)", literal)
    if not match:
        return None
    base = {"d": 10, "h": 16, "b": 2, "o": 8}[(match.group(1) or "d").lower()]
    try:
        return int(match.group(2), base)
    except ValueError:
        return None


def read_counts(path=None):
    """CHARGE and SETTLE tick counts, read from the sequencer's localparams."""
    path = SEQUENCER if path is None else path
    try:
        text = _strip_comments(Path(path).read_text())
    except OSError as error:
        raise PatternError(f"cannot read the sequencer counts: {error}") from None
    counts = {}
    for name in COUNT_NAMES:
        match = re.search(r"\blocalparam\b[^;]*?\b" + name + r"\s*=\s*([^,;)]+)", text)
        if not match:
            raise PatternError(f"localparam {name} not found in {path}")
        value = _verilog_number(match.group(1))
        if value is None or value <= 0:
            raise PatternError(f"localparam {name} in {path} is not a positive number: {match.group(1).strip()}")
        counts[name] = value
    return counts


def first_honoured(n_en, fast, counts=None):
    """Index of the first clock whose code the circuit honours after en rises in clock n_en."""
    if counts is None:
        counts = read_counts()
    suffix = "FAST" if fast else "SLOW"
    try:
        charge = counts["CHARGE_" + suffix]
        settle = counts["SETTLE_" + suffix]
    except KeyError as error:
        raise PatternError(f"count {error.args[0]} missing") from None
    return n_en + SYNC_CLOCKS + CLOCKS_PER_TICK * (1 + charge + settle) + READY_CLOCKS


def _margin(count):
    return [MARGIN_CODES[index % 2] for index in range(count)]


def _alternation(first_code, second_code, count):
    return [first_code if index % 2 == 0 else second_code for index in range(count)]


def burst_codes(a=A_PRODUCT):
    n = np.arange(BURST_SINE)
    target = FS * np.sin(2 * np.pi * n / BURST_SINE_PERIOD)
    sine = encode(target, a).tolist()
    codes = _alternation(7, 0, BURST_ALTERNATION) + sine + _margin(MARGIN)
    marks = {
        "alt_first": 0, "alt_last": BURST_ALTERNATION - 1,
        "sine_first": BURST_ALTERNATION, "sine_last": BURST_ALTERNATION + BURST_SINE - 1,
        "sine_period_clocks": BURST_SINE_PERIOD, "sine_amplitude_units": FS, "encoder_a": a,
    }
    return codes, marks


def random_target(length=CMRAND_CLOCKS, seed=CMRAND_SEED):
    """Band-limited (fclk/16) random target starting at zero, peak 0.9 FS."""
    rng = np.random.default_rng(seed)
    spectrum = np.fft.rfft(rng.standard_normal(length))
    frequency = np.fft.rfftfreq(length)
    spectrum[(frequency > 1 / 16) | (frequency == 0)] = 0
    target = np.fft.irfft(spectrum, length)

    # shift to start at zero, because the pump starts from reset
    target -= target[0]
    return target * (CMRAND_PEAK * FS / np.max(np.abs(target)))


def cmrand_codes(a=A_PRODUCT):
    codes = encode(random_target(), a)
    peak = np.max(np.abs(integral(codes)))
    if peak > FS:
        raise PatternError(f"ideal integral of the random codes reaches {peak:.2f} units, beyond FS")
    marks = {"random_first": 0, "random_last": CMRAND_CLOCKS - 1, "seed": CMRAND_SEED,
             "target_peak_units": CMRAND_PEAK * FS, "encoder_a": a}
    return codes.tolist(), marks


def inl_codes(range_name):
    limit = INL_LIMIT_UNITS[range_name]
    codes = _alternation(7, 0, INL_ALTERNATION)
    segments = []
    total = 0

    def hold(code, done):
        nonlocal total
        first = len(codes)
        while True:
            codes.append(code)
            total += slope_units(code)
            if done():
                return first

    # one clock past the limit, so code 7 starts well below the window
    first = hold(0, lambda: total <= -limit)
    codes.append(0)
    total += slope_units(0)
    lead_in = {"code": 0, "first": first, "last": len(codes) - 1}

    for code in INL_ORDER:
        upward = slope_units(code) > 0
        if upward:
            first = hold(code, lambda: total >= limit)
        else:
            first = hold(code, lambda: total <= -limit)

        # one clock past the crossing, more for the weak codes
        for _ in range(INL_WEAK_PAST[range_name] if abs(slope_units(code)) == 1 else 1):
            codes.append(code)
            total += slope_units(code)
        segments.append({"code": code, "first": first, "last": len(codes) - 1})

    # margin, so the last segment's last sample lies inside the run
    codes += [MARGIN_CODES[index % 2] for index in range(MARGIN)]
    return codes, {"lead_in": lead_in, "segments": segments,
                   "window_v": [0.45, 0.75], "start_v": 0.6}


def power_codes():
    codes = _alternation(0, 7, POWER_ALTERNATION) + _margin(MARGIN)
    return codes, {"alt_first": 0, "alt_last": POWER_ALTERNATION - 1}


def _shift(marks, offset):
    shifted = {}
    for key, value in marks.items():
        if key.endswith(("_first", "_last")):
            shifted[key] = value + offset
        elif isinstance(value, dict) and "first" in value:
            shifted[key] = dict(value, first=value["first"] + offset, last=value["last"] + offset)
        elif isinstance(value, list) and value and isinstance(value[0], dict):
            shifted[key] = [dict(item, first=item["first"] + offset, last=item["last"] + offset) for item in value]
        else:
            shifted[key] = value
    return shifted


def _body(bench, range_name):
    if bench == "burst":
        return burst_codes()
    if bench == "cmrand":
        return cmrand_codes()
    if bench == "inl":
        return inl_codes(range_name)
    return power_codes()


def build(bench, range_name, counts=None):
    """Pattern of one bench and range as a dictionary (the json content)."""
    if bench not in BENCHES or range_name not in RANGES:
        raise PatternError(f"unknown bench or range: {bench} {range_name}")
    tclk = TCLK[range_name]
    pattern = {"bench": bench, "range": range_name, "tclk": tclk}

    if bench == "pd":
        clocks = round((PD_TIMES["t_clock_stop"] - PD_TIMES["t_clock_on"]) / tclk)
        pattern.update(PD_TIMES, t_en=None, n_en=None, n_first=None, clock_pulses=clocks)
        return pattern

    body, marks = _body(bench, range_name)
    if bench in CORE_BENCHES:
        # settled start: static neutral, then the warm alternation, then the first honoured code
        if counts is None:
            counts = read_counts()
        n_first = CLOCKS_PER_TICK * counts["SETTLE_" + range_name.upper()]
        lead = [0] * (n_first - WARM_CLOCKS) + _alternation(7, 0, WARM_CLOCKS)
        pattern.update(t_en=None, n_en=None, t_rcm=CORE_RCM_RELEASE)
    else:
        n_en = N_EN[range_name]
        n_first = first_honoured(n_en, range_name == "fast", counts)
        lead = [0] * n_first
        pattern.update(n_en=n_en, t_en=n_en * tclk + tclk / 4)

    codes = lead + [int(code) for code in body]
    n_clocks = len(codes)
    pattern.update(n_first=n_first, t_run=(n_first + 0.5) * tclk, n_clocks=n_clocks,
                   t_stop=n_clocks * tclk)
    pattern.update(_shift(marks, n_first))
    if bench in ("burst", "power"):
        pattern["margin_codes"] = list(MARGIN_CODES)

    # code-valid input: low before the first honoured clock, high from it on
    pattern["codes"] = codes
    pattern["valid"] = [int(n >= n_first) for n in range(n_clocks)]
    return pattern


def _time(seconds):
    picoseconds = round(seconds * 1e12)
    return f"{picoseconds}p"


def _pwl(levels, tclk, t_stop):
    """PWL points for a 0/1 level per clock, 30 ps edges starting at n T."""
    level_text = ("0", "{vdd}")
    points = [("0", level_text[levels[0]])]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            points.append((_time(n * tclk), level_text[levels[n - 1]]))
            points.append((_time(n * tclk + EDGE), level_text[levels[n]]))
    points.append((_time(t_stop), level_text[levels[-1]]))
    return points


def _source(name, node, points):
    lines = []
    for start in range(0, len(points), 6):
        chunk = " ".join(f"{time} {value}" for time, value in points[start:start + 6])
        lines.append(chunk)
    text = f"{name} {node} 0 pwl(" + lines[0]
    for line in lines[1:]:
        text += "\n+ " + line
    return text + ")\n"


def spice_text(pattern):
    tclk = pattern["tclk"]
    t_stop = pattern["t_stop"]
    text = f"* generated by model/patterns.py ({pattern['bench']} bench, {pattern['range']} range), do not edit\n"
    text += f".param t_stop={_time(t_stop)}\n"
    if pattern["bench"] == "pd":
        for name in ("t_clock_on", "t_first", "t_wake", "t_clock_stop", "t_en_fall"):
            text += f".param {name}={_time(pattern[name])}\n"
        text += f".param clock_pulses={pattern['clock_pulses']}\n"
        wake, fall = pattern["t_wake"], pattern["t_en_fall"]
        text += "vcode2 code2 0 0\nvcode1 code1 0 0\nvcode0 code0 0 0\nvvalid validsrc 0 0\n"
        text += (f"ven ensrc 0 pwl(0 0 {_time(wake)} 0 {_time(wake + EDGE)} {{vdd}} "
                 f"{_time(fall)} {{vdd}} {_time(fall + EDGE)} 0)\n")
        return text

    text += f".param t_run={_time(pattern['t_run'])}\n"
    if pattern["bench"] in CORE_BENCHES:
        return text + core_text(pattern)

    codes = pattern["codes"]
    for bit in (2, 1, 0):
        levels = [(code >> bit) & 1 for code in codes]
        text += _source(f"vcode{bit}", f"code{bit}", _pwl(levels, tclk, t_stop))
    text += _source("vvalid", "validsrc", _pwl(pattern["valid"], tclk, t_stop))
    t_en = pattern["t_en"]
    text += f"ven ensrc 0 pwl(0 0 {_time(t_en)} 0 {_time(t_en + EDGE)} {{vdd}} {_time(t_stop)} {{vdd}})\n"
    return text


def gate_levels(code, neutral):
    """Levels (1 = vdd) of the twelve switch gates for one code: P on low, N on high."""
    levels = {}
    for bit, weight in ((2, 4), (1, 2), (0, 1)):
        b = (code >> bit) & 1
        select = b ^ neutral
        levels[f"gpp{weight}"] = 1 - b
        levels[f"gpn{weight}"] = b
        levels[f"gnp{weight}"] = 1 - select
        levels[f"gnn{weight}"] = select
    return levels


def core_drive(pattern):
    """Times of the control steps and the gate sources of a core bench (no driver, no sequencer)."""
    n_first = pattern["n_first"]
    times = {"t_rcm": pattern["t_rcm"], "t_neutral_end": (n_first + 0.5) * pattern["tclk"] + GATE_LATENCY}
    sources = {}
    for n, code in enumerate(pattern["codes"]):
        neutral = int(n < n_first)
        for name, level in gate_levels(code, neutral).items():
            sources.setdefault(name, []).append(level)
    return times, sources


def _gate_pwl(name, levels, tclk, t_stop):
    """Inverter input (the gate's complement) per clock, the turn-on edge first."""
    on_level = 0 if name.startswith("gp") else 1
    points = [("0", "{vdd}" if levels[0] == 0 else "0")]
    for n in range(1, len(levels)):
        if levels[n] == levels[n - 1]:
            continue
        start = (n + 0.5) * tclk + GATE_LATENCY + (0 if levels[n] == on_level else GATE_OVERLAP)
        before, after = ("{vdd}", "0") if levels[n] else ("0", "{vdd}")
        points += [(_time(start), before), (_time(start + EDGE), after)]
    points.append((_time(t_stop), points[-1][1]))
    return points


def core_text(pattern):
    times, sources = core_drive(pattern)
    t_stop = pattern["t_stop"]
    text = "vpdsrc pdsrc 0 0\nvchsrc chsrc 0 0\n"
    for name, step in (("rcm", times["t_rcm"]), ("rdm", times["t_neutral_end"])):
        text += f"v{name}src {name}src 0 pwl(0 {{vdd}} {_time(step)} {{vdd}} {_time(step + EDGE)} 0)\n"
    # ready rises in the clock period before the first honoured edge
    t_ready = pattern["n_first"] * pattern["tclk"]
    text += f"vreadysrc ready 0 pwl(0 0 {_time(t_ready)} 0 {_time(t_ready + EDGE)} {{vdd}})\n"
    for name, levels in sources.items():
        text += _source(f"v{name}", f"{name}src", _gate_pwl(name, levels, pattern["tclk"], t_stop))
    return text


def json_text(pattern):
    lines = ['{"generated_by": "model/patterns.py, do not edit"']
    for key, value in pattern.items():
        lines.append(f' "{key}": {json.dumps(value, separators=(",", ": "))}')
    return ",\n".join(lines) + "\n}\n"


def combined_text(bench, texts):
    """Both ranges in one file: each range's sources on suffixed nodes, and behavioural selectors
    on the parameter fast, because ngspice's .if did not follow a later .param fast."""
    suffix = {"fast": "f", "slow": "s"}
    params, sources, nodes, shared = {}, [], [], []
    for range_name, text in texts.items():
        for line in text.splitlines():
            if line.startswith("*"):
                continue
            if line.startswith(".param "):
                name, value = line[7:].split("=", 1)
                params.setdefault(name, {})[range_name] = value
            elif line.startswith("vtone"):
                if range_name == "fast":
                    shared.append(line)
            elif line.startswith("+"):
                sources.append(line)
            else:
                name, node, rest = line.split(" ", 2)
                tag = suffix[range_name]
                sources.append(f"{name}_{tag} {node}_{tag} {rest}")
                if range_name == "fast":
                    nodes.append(node)
    lines = [f"* generated by model/patterns.py ({bench} bench, both ranges), do not edit"]
    lines += [f".param {name}={{fast > 0.5 ? {values['fast']} : {values['slow']}}}" for name, values in params.items()]
    lines += sources + shared
    lines += [f"bsel_{node} {node} 0 v = {{fast}} > 0.5 ? v({node}_f) : v({node}_s)" for node in nodes]
    return "\n".join(lines) + "\n"


def write_all(outdir, counts=None):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    written = []
    for bench in BENCHES:
        texts = {}
        for range_name in RANGES:
            pattern = build(bench, range_name, counts)
            stem = outdir / f"{bench}_{range_name}"
            texts[range_name] = spice_text(pattern)
            stem.with_suffix(".spice").write_text(texts[range_name])
            stem.with_suffix(".json").write_text(json_text(pattern))
            written += [stem.with_suffix(".spice"), stem.with_suffix(".json")]
        both = outdir / f"{bench}.spice"
        both.write_text(combined_text(bench, texts))
        written.append(both)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.patterns")
    parser.add_argument("outdir")
    args = parser.parse_args(argv)
    try:
        write_all(args.outdir)
    except PatternError as error:
        print(f"model.patterns: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
