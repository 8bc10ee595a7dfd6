import json
import re

import numpy as np
import pytest

from model import FS, UNIT_V
from model import patterns
from model.encoder import encode, integral
from model.patterns import PatternError, build, first_honoured, json_text, read_counts, spice_text, write_all

COUNTS = {"CHARGE_FAST": 20, "CHARGE_SLOW": 5, "SETTLE_FAST": 50, "SETTLE_SLOW": 13}
FIRST = {"fast": 50 + 4 + 4 * 71 + 1, "slow": 13 + 4 + 4 * 19 + 1}


def pwl_points(text, name):
    match = re.search(rf"^{name} \S+ 0 pwl\((.*?)\)", text, flags=re.M | re.S)
    assert match, name
    fields = match.group(1).replace("\n+", " ").split()
    values = {"0": 0.0, "{vdd}": 1.0}
    times = [float(field[:-1]) * 1e-12 if field.endswith("p") else float(field) for field in fields[0::2]]
    return np.array(times), np.array([values[field] for field in fields[1::2]])


def decoded_codes(text, tclk, count):
    """Code seen by each rising edge, read back from the three PWL sources."""
    sample = (np.arange(count) + 0.5) * tclk
    code = np.zeros(count, dtype=int)
    for bit in (2, 1, 0):
        times, levels = pwl_points(text, f"vcode{bit}")
        code += (np.interp(sample, times, levels) > 0.5).astype(int) << bit
    return code


def test_first_honoured_from_explicit_counts():
    assert first_honoured(80, True, COUNTS) == 80 + 4 + 4 * (1 + 20 + 50) + 1
    assert first_honoured(20, False, COUNTS) == 20 + 4 + 4 * (1 + 5 + 13) + 1
    with pytest.raises(PatternError):
        first_honoured(80, True, {"CHARGE_FAST": 20})


def test_counts_read_from_sequencer_localparams(tmp_path):
    source = tmp_path / "rs_sequencer.sv"
    source.write_text(
        "module rs_sequencer;\n"
        "  // CHARGE_FAST = 99 in a comment must not count\n"
        "  localparam logic [5:0] CHARGE_FAST = 6'd20;\n"
        "  localparam int CHARGE_SLOW = 5, SETTLE_FAST = 50;\n"
        "  localparam logic [5:0] SETTLE_SLOW = 6'h0d;\n"
        "  localparam logic [1:0] CHARGE = 2'd1;\n"
        "endmodule\n")
    assert read_counts(source) == COUNTS


def test_counts_fail_loudly(tmp_path):
    with pytest.raises(PatternError, match="cannot read"):
        read_counts(tmp_path / "absent.sv")
    source = tmp_path / "rs_sequencer.sv"
    source.write_text("localparam CHARGE_FAST = 20;\nlocalparam CHARGE_SLOW = 5;\nlocalparam SETTLE_FAST = 50;\n")
    with pytest.raises(PatternError, match="SETTLE_SLOW"):
        read_counts(source)
    source.write_text("localparam CHARGE_FAST = WIDTH;\n")
    with pytest.raises(PatternError, match="CHARGE_FAST"):
        read_counts(source)


def test_command_fails_without_sequencer(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(patterns, "SEQUENCER", tmp_path / "absent.sv")
    assert patterns.main([str(tmp_path / "out")]) == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("range_name", ["fast", "slow"])
def test_time_base(range_name):
    pattern = build("burst", range_name, COUNTS)
    tclk = {"fast": 0.5e-9, "slow": 2e-9}[range_name]
    assert pattern["tclk"] == tclk
    assert pattern["n_en"] * tclk == pytest.approx(25e-9, abs=1.1e-9)
    assert pattern["t_en"] == pytest.approx(pattern["n_en"] * tclk + tclk / 4)
    assert pattern["n_first"] == FIRST[range_name]
    assert pattern["t_stop"] == pytest.approx(pattern["n_clocks"] * tclk)
    assert len(pattern["codes"]) == pattern["n_clocks"]
    assert set(pattern["codes"][:pattern["n_first"]]) == {0}

    text = spice_text(pattern)
    np.testing.assert_array_equal(decoded_codes(text, tclk, pattern["n_clocks"]), pattern["codes"])
    times, levels = pwl_points(text, "ven")
    assert np.interp(pattern["t_en"] - 1e-12, times, levels) == 0
    assert np.interp(pattern["t_en"] + 15e-12, times, levels) == pytest.approx(0.5)
    assert np.interp(pattern["t_en"] + 31e-12, times, levels) == 1

    # every code change starts at n T and takes 30 ps
    times, levels = pwl_points(text, "vcode0")
    rises = times[1:-1:2]
    assert np.allclose(rises / tclk, np.round(rises / tclk))
    assert np.allclose(times[2:-1:2] - rises, 30e-12)


def test_burst_codes():
    pattern = build("burst", "fast", COUNTS)
    codes = np.array(pattern["codes"])
    first = pattern["n_first"]
    assert (pattern["alt_first"], pattern["alt_last"]) == (first, first + 15)
    assert (pattern["sine_first"], pattern["sine_last"]) == (first + 16, first + 215)
    assert pattern["n_clocks"] == first + 220
    assert list(codes[first:first + 16]) == [7, 0] * 8

    sine = codes[pattern["sine_first"]:pattern["sine_last"] + 1]
    target = FS * np.sin(2 * np.pi * np.arange(200) / 48)
    np.testing.assert_array_equal(sine, encode(target, 0.36))
    assert np.max(np.abs(integral(sine) - target)) <= 1 + 1.36 + 0.36
    assert set(codes[pattern["sine_last"] + 1:]) <= {3, 4}


def test_cmrand_codes():
    pattern = build("cmrand", "slow", COUNTS)
    first, last = pattern["random_first"], pattern["random_last"]
    # the whole circuit wakes from en first, as in the burst
    assert (first, last) == (FIRST["slow"], FIRST["slow"] + 199)
    assert pattern["t_en"] == pytest.approx(pattern["n_en"] * 2e-9 + 0.5e-9)
    assert pattern["valid"][first - 1:first + 1] == [0, 1]
    codes = np.array(pattern["codes"][first:last + 1])
    assert np.max(np.abs(integral(codes))) <= FS

    target = patterns.random_target()
    assert np.max(np.abs(target)) == pytest.approx(0.9 * FS)
    assert target[0] == 0
    spectrum = np.abs(np.fft.rfft(target - target.mean()))
    assert np.all(spectrum[np.fft.rfftfreq(200) > 1 / 16] < 1e-9 * spectrum.max())
    np.testing.assert_array_equal(codes, encode(target, 0.36))


def test_cmrand_refuses_integral_beyond_full_scale(monkeypatch):
    monkeypatch.setattr(patterns, "CMRAND_PEAK", 1.1)
    with pytest.raises(PatternError, match="beyond FS"):
        build("cmrand", "fast", COUNTS)


# turning levels of the inl sweeps about the 0.6 V start, per range
def turning_levels(range_name):
    limit = patterns.INL_LIMIT_UNITS[range_name]
    return 0.6 - limit * UNIT_V, 0.6 + limit * UNIT_V


@pytest.mark.parametrize("range_name", ["fast", "slow"])
def test_inl_segments(range_name):
    pattern = build("inl", range_name, COUNTS)
    LOW, HIGH = turning_levels(range_name)
    codes = np.array(pattern["codes"])
    first = pattern["n_first"]
    outp = 0.6 + UNIT_V * np.cumsum(np.where(np.arange(len(codes)) >= first, 2 * codes - 7, 0))

    # an honoured alternation first, then code 0 until one clock past the low turning level
    assert list(codes[first:first + 16]) == [7, 0] * 8
    lead = pattern["lead_in"]
    assert lead["first"] == first + 16 and lead["code"] == 0
    assert outp[lead["last"] - 1] <= LOW + 1e-12 < outp[lead["last"] - 2]

    # settled start: static neutral, then the neutral alternation before ready
    assert pattern["n_en"] is None and first == 4 * COUNTS["SETTLE_" + range_name.upper()]
    assert list(codes[first - 16:first]) == [7, 0] * 8 and set(codes[:first - 16]) == {0}

    segments = pattern["segments"]
    assert [segment["code"] for segment in segments] == [7, 0, 6, 1, 5, 2, 4, 3]
    previous = lead["last"]
    for segment in segments:
        assert segment["first"] == previous + 1
        held = codes[segment["first"]:segment["last"] + 1]
        assert np.all(held == segment["code"])
        path = outp[segment["first"] - 1:segment["last"] + 1]
        # one clock past the turning level, seven for the one-unit codes in the fast range
        past = 7 if range_name == "fast" and segment["code"] in (3, 4) else 1
        if segment["code"] >= 4:
            assert path[0] <= LOW + 1e-12 and path[-1 - past] >= HIGH - 1e-12 > path[-2 - past]
        else:
            assert path[0] >= HIGH - 1e-12 and path[-1 - past] <= LOW + 1e-12 < path[-2 - past]
        previous = segment["last"]
    assert pattern["n_clocks"] == previous + 1 + patterns.MARGIN


def test_power_codes():
    power = build("power", "fast", COUNTS)
    first = power["n_first"]
    assert power["codes"][first:first + 64] == [0, 7] * 32
    assert power["n_clocks"] == first + 68
    assert power["t_run"] == pytest.approx((first + 0.5) * 0.5e-9)
    assert power["valid"] == [0] * first + [1] * 68


def test_pd_sequence():
    for range_name in ("fast", "slow"):
        pattern = build("pd", range_name, COUNTS)
        text = spice_text(pattern)
        times, levels = pwl_points(text, "ven")
        en = lambda t: np.interp(t, times, levels)
        assert en(pattern["t_first"]) == 0 and en(pattern["t_wake"] + 1e-9) == 1
        assert en(pattern["t_clock_stop"]) == 1 and en(pattern["t_en_fall"] + 1e-9) == 0
        for name in ("vcode2 code2 0 0", "vcode0 code0 0 0", "vvalid validsrc 0 0"):
            assert name in text

        # the clock covers the first window and the wake, and each phase settles 5 us first
        tclk = pattern["tclk"]
        assert pattern["t_clock_on"] <= pattern["t_first"] - 50e-9
        end = pattern["t_clock_on"] + pattern["clock_pulses"] * tclk
        assert end == pytest.approx(pattern["t_clock_stop"])
        assert pattern["t_first"] - 50e-9 >= 4e-6
        assert pattern["t_stop"] - 50e-9 >= pattern["t_en_fall"] + 4e-6


def test_files_written(tmp_path):
    written = write_all(tmp_path, COUNTS)
    assert len(written) == 25
    for bench in patterns.BENCHES:
        for range_name in ("fast", "slow"):
            spice = (tmp_path / f"{bench}_{range_name}.spice").read_text()
            data = (tmp_path / f"{bench}_{range_name}.json").read_text()
            assert "generated by model/patterns.py" in spice.splitlines()[0]
            assert "model/patterns.py" in data.splitlines()[0]
            loaded = json.loads(data)
            assert loaded["bench"] == bench and loaded["range"] == range_name
            assert re.search(r"^\.param t_stop=\d+p$", spice, flags=re.M)
            if bench in patterns.CORE_BENCHES:
                names = ("vgpp4 gpp4src 0 pwl(", "vrcmsrc rcmsrc 0 pwl(", "vrdmsrc rdmsrc 0 pwl(")
            elif bench == "pd":
                names = ("vcode2 code2 0 0", "vvalid validsrc 0 0", "ven ensrc 0 pwl(")
            else:
                names = ("vcode2 code2 0 pwl(", "vcode0 code0 0 pwl(", "ven ensrc 0 pwl(", "vvalid validsrc 0 pwl(")
            for name in names:
                assert name in spice
            assert loaded == json.loads(json_text(build(bench, range_name, COUNTS)))


def test_combined_file_selects_each_range(tmp_path):
    write_all(tmp_path, COUNTS)
    text = (tmp_path / "burst.spice").read_text()
    assert "generated by model/patterns.py" in text.splitlines()[0]
    fast = build("burst", "fast", COUNTS)["t_stop"]
    slow = build("burst", "slow", COUNTS)["t_stop"]
    assert f".param t_stop={{fast > 0.5 ? {round(fast * 1e12)}p : {round(slow * 1e12)}p}}" in text
    for node in ("code2", "code1", "code0", "ensrc"):
        assert f"bsel_{node} {node} 0 v = {{fast}} > 0.5 ? v({node}_f) : v({node}_s)" in text
        assert f"v{node.replace('ensrc', 'en')}_f {node}_f 0 pwl(" in text
        assert f"v{node.replace('ensrc', 'en')}_s {node}_s 0 pwl(" in text


def test_inl_turns_further_out_in_the_fast_range():
    # the fast range's slope runs about 18% low, so its sweeps turn 0.05 V further out
    assert turning_levels("fast") == pytest.approx((0.30, 0.90), abs=UNIT_V / 2)
    assert turning_levels("slow") == pytest.approx((0.35, 0.85), abs=UNIT_V / 2)
    fast, slow = build("inl", "fast", COUNTS), build("inl", "slow", COUNTS)
    assert len(fast["codes"]) - fast["n_first"] > len(slow["codes"]) - slow["n_first"]
