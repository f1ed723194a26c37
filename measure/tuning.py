import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from .edges import MeasureError


def read_bands(path):
    """Band code and its frequency span (GHz) from a ring bench's ring_bands.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    if not rows:
        raise MeasureError(f"{path}: no bands")
    try:
        return [(int(row["band"]), float(row["f_low_ghz"]), float(row["f_high_ghz"])) for row in rows]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None


def plot_bands(runs, output):
    """Each band's span from VCTRL 0.20 to 0.45 V, one colour a run; runs holds (label, path) pairs."""
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for offset, (label, path) in enumerate(runs):
        bands = read_bands(path)
        codes = [code + 0.2 * (offset - (len(runs) - 1) / 2) for code, _, _ in bands]
        axes.vlines(codes, [low for _, low, _ in bands], [high for _, _, high in bands],
                    color=f"C{offset}", linewidth=2.5, label=label)
    axes.axhspan(2.5, 4.5, color="grey", alpha=0.12, label="2.5 to 4.5 GHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.legend(loc="best", fontsize="small")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tuning", description="Band spans of ring bench runs.")
    parser.add_argument("runs", nargs="+", help="LABEL=PATH of a ring_bands.csv")
    parser.add_argument("--out", default="doc/tuning.png")
    args = parser.parse_args(argv)
    runs = [run.split("=", 1) for run in args.runs]
    if any(len(run) != 2 for run in runs):
        parser.error("each run is LABEL=PATH")
    try:
        plot_bands(runs, args.out)
    except MeasureError as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
