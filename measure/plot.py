import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FixedLocator, FormatStrFormatter

from .edges import MeasureError
from .loop import LOCK_ERROR_PS, read_run


def plot_lock(path, vdd, n_div, cycles, step_time, output):
    table, result = read_run(path, vdd, n_div, cycles, step_time)
    lock = result["lock_cycles"]
    figure, (voltages, errors) = plt.subplots(2, 1, figsize=(8, 5), dpi=100)

    # control voltages
    time_ns = table["time"] * 1e9
    voltages.plot(time_ns, table["vctrl"], linewidth=0.8, label="VCTRL")
    voltages.plot(time_ns, table["vc1"], linewidth=0.8, label="C1 node")
    if result["locked"]:
        voltages.axvline(result["lock_time"] * 1e9, color="black", linestyle="--", linewidth=0.8)
    voltages.set_xlabel("time (ns)")
    voltages.set_ylabel("V")
    voltages.legend(loc="best", fontsize="small")
    voltages.grid(alpha=0.3)

    # injected-cycle error, linear inside the lock band
    if result["errors"]:
        cycle, error = zip(*result["errors"])
        errors.plot(cycle, error, marker=".", linewidth=0.8)
    errors.axhspan(-LOCK_ERROR_PS, LOCK_ERROR_PS, color="tab:green", alpha=0.15)
    errors.set_yscale("symlog", linthresh=LOCK_ERROR_PS)
    ticks = [0.0] + [sign * size for size in (5, 10, 100, 1000) for sign in (1, -1)]
    errors.yaxis.set_major_locator(FixedLocator(ticks))
    errors.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    errors.yaxis.set_minor_locator(FixedLocator([]))
    if result["locked"]:
        errors.axvline(lock, color="black", linestyle="--", linewidth=0.8, label=f"LOCK in cycle {lock}")
        errors.legend(loc="best", fontsize="small")
    else:
        errors.set_title("no lock", fontsize="small")
    errors.set_xlabel("reference cycle from the step")
    errors.set_ylabel("injected-cycle error (ps)")
    errors.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.plot", description="Lock transient of a closed-loop run.")
    parser.add_argument("file", help="wrdata file of the run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--n", type=int, required=True, dest="n_div")
    parser.add_argument("--cycles", type=int, required=True, help="reference cycles simulated from the stepped edge")
    parser.add_argument("--step-time", type=float, required=True, dest="step_time",
                        help="time of the stepped reference edge at ref (s)")
    parser.add_argument("--out", default="doc/lock.png")
    args = parser.parse_args(argv)
    try:
        plot_lock(args.file, args.vdd, args.n_div, args.cycles, args.step_time, args.out)
    except MeasureError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
