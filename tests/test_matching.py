import numpy as np
import pytest

from model.matching import MatchingError, read_sample, slope_table, spread, summary, weights
from model.sndr import peak_sndr


def write_log(path, source, sink):
    lines = ["Circuit: matching", "ip1_ua = 5.6e+01 from=0 to=1"]
    lines += [f"ip{index + 1}_ua = {value:.10e}" for index, value in enumerate(source)]
    lines += [f"in{index + 1}_ua = {value:.10e}" for index, value in enumerate(sink)]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_weights_of_one_strong_unit():
    source = np.full(7, 57.1)
    sink = np.full(7, 57.1)
    source[6] *= 1.07
    found = weights(source, sink)
    unit = (7 * 57.1 + 0.035 * 57.1) / 7
    assert found[1] == pytest.approx(57.1 * 1.035 / unit, rel=1e-12)
    assert found[4] == pytest.approx(4 * 57.1 / unit, rel=1e-12)
    assert found[2] < 2 < found[4] / 2 * 1.01


def test_slope_table_is_odd_and_ideal():
    table = slope_table({4: 4.0, 2: 2.0, 1: 1.0})
    np.testing.assert_allclose(table, 2 * np.arange(8) - 7)
    skewed = slope_table({4: 4.1, 2: 2.0, 1: 1.0})
    np.testing.assert_allclose(skewed + skewed[::-1], 0)
    assert skewed[7] == pytest.approx(7.1) and skewed[3] == pytest.approx(-1.1)


def test_spread_of_known_errors():
    errors = np.array([1, -1, 1, -1, 1, -1, 0]) * 1e-3
    samples = [(57 * (1 + errors), 57 * (1 - errors)), (57 * (1 + 2 * errors), 57 * (1 + 2 * errors))]
    found = spread(samples)
    pooled = np.sqrt((np.sum(errors ** 2) + np.sum((2 * errors) ** 2)) / (2 * 6)) * 100
    assert found["source"] == pytest.approx(pooled, rel=1e-3)
    assert found["pair"] == pytest.approx(np.sqrt(np.sum((2 * errors) ** 2) / 12) * 100, rel=1e-3)


def test_summary_of_ideal_samples(tmp_path):
    logs = [write_log(tmp_path / f"s{index}" / "run.log", np.full(7, 57.1), np.full(7, 57.1)) for index in range(2)]
    figures = summary(logs)
    assert figures["sigma_pair_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["sndr_worst_db"] == pytest.approx(peak_sndr()[0], abs=1e-9)


def test_bad_logs_fail(tmp_path):
    with pytest.raises(MatchingError, match="cannot read"):
        read_sample(tmp_path / "absent.log")
    log = write_log(tmp_path / "a" / "run.log", np.full(7, 57.1), np.full(7, 57.1))
    log.write_text(log.read_text().replace("in7_ua", "in8_ua"))
    with pytest.raises(MatchingError, match="no in7"):
        read_sample(log)
    log = write_log(tmp_path / "b" / "run.log", np.full(7, 57.1), np.full(7, -57.1))
    with pytest.raises(MatchingError, match="positive"):
        read_sample(log)
    with pytest.raises(MatchingError, match="two samples"):
        summary([write_log(tmp_path / "c" / "run.log", np.full(7, 57.1), np.full(7, 57.1))])


def test_main_refuses_a_missing_sample(tmp_path, capsys):
    from model.matching import main
    for index in (1, 2):
        folder = tmp_path / f"tt_sample_{index}"
        folder.mkdir()
        (folder / "run.log").write_text("ip1_ua = 5.6e+01\n")
    assert main([str(tmp_path), "--samples", "3"]) == 1
    assert "2 sample runs" in capsys.readouterr().err
