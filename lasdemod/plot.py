"""Chain waveform plot"""

import argparse
import pathlib
import sys

import numpy as np

from lasdemod import raw

PANELS = (("rf", "v(rf)"), ("sh", "v(sh)"), ("env", "v(env)"), ("ref", "v(ref)"), ("out", "v(out)"))


def figure(plot, start=None, stop=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = plot["time"].real
    keep = np.ones_like(time, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if keep.sum() < 2:
        raise raw.RawError("the time range holds fewer than two samples")

    # stack the saved nodes, env with ref
    traces = []
    for name, vector in PANELS:
        try:
            traces.append((name, plot.find(vector).real))
        except raw.RawError:
            if name in ("env", "out"):
                raise
    panels = [[trace] for trace in traces if trace[0] not in ("env", "ref")]
    slicer = [trace for trace in traces if trace[0] in ("env", "ref")]
    panels.insert(len(panels) - 1, slicer)

    chart, axes = pyplot.subplots(len(panels), 1, sharex=True, figsize=(9, 6), dpi=100)
    for axis, group in zip(axes, panels):
        for name, values in group:
            axis.plot(time[keep] * 1e6, values[keep], linewidth=0.6, label=name)
        axis.set_ylabel("V")
        axis.legend(loc="upper right", fontsize=8)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (us)")
    chart.tight_layout()
    return chart


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lasdemod.plot", description=__doc__)
    parser.add_argument("--raw", required=True, help="ngspice raw file of a chain bench")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--start-ns", type=float, help="first time shown")
    parser.add_argument("--stop-ns", type=float, help="last time shown")
    args = parser.parse_args(argv)

    try:
        plot = raw.read(args.raw, "tran")
        chart = figure(plot, None if args.start_ns is None else args.start_ns * 1e-9,
                       None if args.stop_ns is None else args.stop_ns * 1e-9)
    except raw.RawError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1

    save(chart, args.out, "plot")
    return 0


def save(chart, out, tool):
    """Write a chart as PNG, making its folder first."""
    path = pathlib.Path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    chart.savefig(path)
    print(f"{tool}: wrote {path}", file=sys.stderr)


if __name__ == "__main__":
    sys.exit(main())
