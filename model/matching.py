import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from model import MAX_LEVEL
from model.sndr import peak_sndr

UNITS = 7
GROUPS = {4: (0, 1, 2, 3), 2: (4, 5), 1: (6,)}
FIGURE = re.compile(r"^(i[pn][1-7])_ua\s*=\s*(\S+)\s*$")


class MatchingError(Exception):
    pass


def read_sample(log):
    """Unit currents (uA) of one mismatch sample, as printed by the matching testbench."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise MatchingError(f"cannot read {log}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MatchingError(f"{log}: garbled value in '{line.strip()}'") from None
    names = [f"i{side}{index}" for side in "pn" for index in range(1, UNITS + 1)]
    missing = [name for name in names if name not in found]
    if missing:
        raise MatchingError(f"{log}: no {' '.join(missing)}")
    values = np.array([found[name] for name in names])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MatchingError(f"{log}: unit currents must be positive and finite")
    return values[:UNITS], values[UNITS:]


def weights(source, sink):
    """Bit weights in units of the sample's own mean pair current, (Ip + In)/2 summed per bit."""
    pair = (np.asarray(source) + np.asarray(sink)) / 2
    unit = pair.mean()
    return {weight: pair[list(units)].sum() / unit for weight, units in GROUPS.items()}


def slope_table(bit_weights):
    """Differential slope of every code in units per clock, from the three bit weights."""
    table = np.zeros(MAX_LEVEL + 1)
    for code in range(MAX_LEVEL + 1):
        for bit, weight in ((2, 4), (1, 2), (0, 1)):
            table[code] += bit_weights[weight] if (code >> bit) & 1 else -bit_weights[weight]
    return table


def spread(samples):
    """Sigma (%) of a unit about its sample's mean, for the source, the sink and their average."""
    result = {}
    for name, pick in (("source", lambda p, n: p), ("sink", lambda p, n: n),
                       ("pair", lambda p, n: (p + n) / 2)):
        errors = np.concatenate([pick(p, n) / pick(p, n).mean() - 1 for p, n in samples])
        result[name] = 100 * math.sqrt(np.sum(errors ** 2) / (len(samples) * (UNITS - 1)))
    return result


def summary(logs):
    samples = [read_sample(log) for log in logs]
    if len(samples) < 2:
        raise MatchingError("at least two samples are needed for a spread")
    figures = {f"sigma_{name}_pct": value for name, value in spread(samples).items()}
    bit_errors = {weight: [] for weight in GROUPS}
    sndr = []
    for source, sink in samples:
        bit_weights = weights(source, sink)
        for weight, value in bit_weights.items():
            bit_errors[weight].append(100 * (value / weight - 1))
        sndr.append(peak_sndr(slope_table=slope_table(bit_weights))[0])
    for weight, errors in bit_errors.items():
        figures[f"sigma_bit{weight}_pct"] = float(np.std(errors, ddof=1))
    figures["sndr_median_db"] = float(np.median(sndr))
    figures["sndr_worst_db"] = float(np.min(sndr))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.matching")
    parser.add_argument("folder", help="the matching testbench's run folders, one per sample")
    parser.add_argument("--samples", type=int, help="the number of samples that must be there")
    args = parser.parse_args(argv)
    logs = sorted(Path(args.folder).rglob("run.log"))
    try:
        if args.samples is not None and len(logs) != args.samples:
            raise MatchingError(f"{len(logs)} sample runs in {args.folder}, not {args.samples}")
        figures = summary(logs)
    except MatchingError as error:
        print(f"model.matching: {error}", file=sys.stderr)
        return 1
    print(f"samples = {len(logs)}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
