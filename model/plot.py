import argparse
import sys
from pathlib import Path

from model.measure import MeasureError, read_wave


def newest_wave(folder):
    found = sorted(Path(folder).rglob("wave.txt"), key=lambda path: path.stat().st_mtime)
    if not found:
        raise MeasureError(f"no wave.txt under {folder}")
    return found[-1]


def plot_outputs(wave, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = wave.time * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time, wave.column("outp"), linewidth=0.8, label="outp")
    top.plot(time, wave.column("outn"), linewidth=0.8, label="outn")
    top.axhspan(0.45, 0.75, color="0.92", zorder=0)
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=8)
    top.set_title(title, fontsize=9)
    bottom.plot(time, wave.column("ready"), linewidth=0.8, color="0.3")
    bottom.set_ylabel("ready (V)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plot")
    parser.add_argument("folder", help="a run folder, searched for the newest wave.txt")
    parser.add_argument("png")
    parser.add_argument("--title", default="burst, tt, fast range (schematic)")
    args = parser.parse_args(argv)
    try:
        path = newest_wave(args.folder)
        plot_outputs(read_wave(path), args.title, args.png)
    except MeasureError as error:
        print(f"model.plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.png} from {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
