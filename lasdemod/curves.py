"""Datasheet curves"""

import argparse
import pathlib
import re
import sys

import numpy as np

from lasdemod import raw
from lasdemod.plot import save

FIGURE = re.compile(r"^\s*(offset_raw_mv|offset_trimmed_mv|code)\s*=\s*(\S+)\s*$")
LIMIT_MV = 4


class CurveError(Exception):
    pass


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plotting
    return plotting


def transfer(path, label):
    """cmp, decision and out against env - ref over the slow triangle of the slicer block bench."""
    plot = raw.read(path, "tran")
    time = plot["time"].real
    difference = (plot.find("v(env)").real - plot.find("v(ref)").real) * 1e3
    turn = int(np.argmin(difference))
    if turn in (0, len(time) - 1):
        raise CurveError(f"{path}: env does not fall and rise again, so it holds no triangle")

    chart, axis = pyplot().subplots(figsize=(6, 3.6), dpi=100)
    for name, style in (("v(xslicer.cmp)", "-"), ("v(decision)", ":"), ("v(out)", "--")):
        values = plot.find(name).real
        axis.plot(difference[:turn], values[:turn], style, color="tab:blue", linewidth=1,
                  label=f"{name[2:-1].split('.')[-1]}, env falling")
        axis.plot(difference[turn:], values[turn:], style, color="tab:orange", linewidth=1,
                  label=f"{name[2:-1].split('.')[-1]}, env rising")
    axis.set_xlim(-15, 15)
    axis.set_xlabel("env - ref (mV)")
    axis.set_ylabel("V")
    axis.set_title(label, fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="center right")
    chart.tight_layout()
    return chart


def trim_results(folder):
    """Untrimmed and trimmed offset of every sample whose trim log lies under folder."""
    logs = sorted(pathlib.Path(folder).glob("*sample_*/command.log"),
                  key=lambda path: int(re.search(r"sample_(\d+)", path.parent.name).group(1)))
    if not logs:
        raise CurveError(f"{folder} holds no trim sample logs (*sample_*/command.log)")
    results = []
    for log in logs:
        found = {}
        for line in log.read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
        if {"offset_raw_mv", "offset_trimmed_mv"} - found.keys():
            raise CurveError(f"{log} lacks the untrimmed or the trimmed offset")
        results.append((found["offset_raw_mv"], found["offset_trimmed_mv"]))
    return np.array(results)


def offsets(results, label):
    """Untrimmed and trimmed offset of each sample, with the trim limit."""
    samples = np.arange(1, len(results) + 1)
    chart, axis = pyplot().subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(samples, results[:, 0], "o", markersize=4, label="untrimmed (code 1000)")
    axis.plot(samples, results[:, 1], "s", markersize=4, label="trimmed, worst of three conditions")
    for level in (-LIMIT_MV, LIMIT_MV):
        axis.axhline(level, color="tab:red", linewidth=0.8)
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("offset (mV)")
    axis.set_title(label, fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    chart.tight_layout()
    return chart


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lasdemod.curves", description=__doc__)
    parser.add_argument("curve", choices=("transfer", "offsets"))
    parser.add_argument("--input", required=True,
                        help="slicer sweep raw file (transfer) or trim run folder (offsets)")
    parser.add_argument("--label", required=True, help="title naming the run")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)

    try:
        if args.curve == "transfer":
            chart = transfer(args.input, args.label)
        else:
            results = trim_results(args.input)
            print(f"curves: {len(results)} samples, untrimmed {results[:, 0].mean():+.2f} mV mean, "
                  f"{results[:, 0].std(ddof=1):.2f} mV sigma, trimmed {results[:, 1].min():+.2f} "
                  f"to {results[:, 1].max():+.2f} mV", file=sys.stderr)
            chart = offsets(results, args.label)
    except (CurveError, raw.RawError, OSError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1

    save(chart, args.out, "curves")
    return 0


if __name__ == "__main__":
    sys.exit(main())
