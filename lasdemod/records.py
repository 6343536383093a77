"""Recorded runs outside CI"""

import argparse
import pathlib
import re
import subprocess
import sys

from lasdemod import stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/lasdemod.toml"
SUMMARY = re.compile(r"^(\w+) (\w+(?: \w+=[\w.]+)*): (.*)$")
PRBS_FAST = stimulus.prbs7(stimulus.PRBS_SEED, 12)
PRBS_SLOW = stimulus.prbs7(stimulus.PRBS_SEED, 8)
HALF_STEP = "build/step/chain_fast_10ps"


def half_step_deck():
    """chain_fast with every 20 ps of its .tran line halved."""
    deck = (ROOT / "benches" / "chain_fast.spice").read_text().splitlines()
    lines = [re.sub(r"\b20p\b", "10p", line) if line.startswith(".tran") else line for line in deck]
    if lines == deck:
        raise SystemExit("chain_fast has no .tran line with a 20 ps step")
    path = ROOT / f"{HALF_STEP}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


RUNS = {
    "range": [
        ("600 mV carrier", ["chain_fast", "chain_slow", "--corner", "typical,slow,fast",
                            "--at", "amp=0.6"]),
        (f"pseudo-random data ({PRBS_FAST} fast, {PRBS_SLOW} slow), 400 mV",
         ["chain_fast", "chain_slow", "--corner", "slow",
          "-D", "fast_deck=chain_fast_prbs", "-D", f"fast_pattern={PRBS_FAST}",
          "-D", "slow_deck=chain_slow_prbs", "-D", f"slow_pattern={PRBS_SLOW}"]),
        ("trim code one LSB either side of 1000, 400 mV",
         ["chain_fast", "--corner", "slow,fast", "--at", "code=7,9"]),
    ],
    "step": [
        ("20 ps step", ["chain_fast", "--corner", "typical"]),
        ("10 ps step", ["chain_fast", "--corner", "typical", "-D", f"fast_deck=../{HALF_STEP}"]),
    ],
}
TITLES = {"range": "Dynamic range and patterns", "step": "Time-step check"}


def summaries(output):
    """Figures of each bench and corner that signoff printed, and the runs that gave none."""
    found, broken = [], []
    for line in output.splitlines():
        match = SUMMARY.match(line.strip())
        if match:
            bench, corner, figures = match.groups()
            if figures.startswith("the post of bench") or "=" not in figures:
                broken.append(f"{bench} at {corner}: {figures}")
                continue
            values = dict(item.split("=", 1) for item in figures.split(", ") if "=" in item)
            found.append((bench, corner, values))
    return found, broken


def run(label, arguments, folder, cores, reuse=False):
    command = ["signoff", "sim", CONFIG, *arguments, "-j", str(cores), "--out", str(folder)]
    log = ROOT / folder / "sim.log"
    if reuse:
        # render the record again from the log of an earlier run
        print(f"{label}: reading {log}", flush=True)
        output, code = log.read_text(), 0
    else:
        print(f"{label}: {' '.join(command)}", flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (ROOT / folder).mkdir(parents=True, exist_ok=True)
        log.write_text(result.stdout + result.stderr)
        output, code = result.stdout, result.returncode
    found, broken = summaries(output)
    if code != 0 or broken or not found:
        print(f"{label}: signoff sim failed or printed no figures, see {folder}/sim.log",
              file=sys.stderr)
    return command, found, broken, code != 0 or bool(broken) or not found


def step_changes(tables):
    """Relative change of each compared figure from the 20 ps run to the 10 ps run."""
    if len(tables) != 2 or not all(len(found) == 1 for found in tables):
        return ["The step check needs one chain_fast result from each run; it has none to compare.", ""]
    coarse, fine = (found[0][2] for found in tables)
    lines = ["## Change from 20 ps to 10 ps", "", "| Figure | 20 ps | 10 ps | Change, % |",
             "|---|---|---|---|"]
    for name in ("margin_mv", "sh_shift_mv", "release_ns"):
        before, after = float(coarse[name]), float(fine[name])
        lines.append(f"| {name} | {before:g} | {after:g} | {100 * (after - before) / before:+.2f} |")
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("set", choices=sorted(RUNS))
    parser.add_argument("-j", "--cores", type=int, default=6)
    parser.add_argument("--reuse", action="store_true",
                        help="write the record from the logs under build/ without running")
    parser.add_argument("--runs", help="indices of the runs to make, such as 0,2; the rest are "
                                       "listed as not run")
    args = parser.parse_args(argv)
    chosen = (set(range(len(RUNS[args.set]))) if args.runs is None
              else {int(index) for index in args.runs.split(",")})
    if args.set == "step":
        half_step_deck()

    flags = "" if args.runs is None else f" --runs {args.runs}"
    lines = [f"# {TITLES[args.set]}", "",
             f"Written by `python3 -m lasdemod.records {args.set}{flags}` (`make {args.set}`). "
             "Each table names the command that made it and the netlists that signoff used.", ""]
    failed = False
    tables = []
    for index, (label, arguments) in enumerate(RUNS[args.set]):
        if index not in chosen:
            lines += [f"## {label}", "", "Not run in this record.", ""]
            continue
        command, found, broken, bad = run(label, arguments, f"build/{args.set}/{index}", args.cores,
                                          args.reuse)
        failed |= bad
        tables.append(found)
        names = []
        for _, _, values in found:
            names += [name for name in values if name not in names]
        netlists = next((line.split(";")[0].strip() for line in
                         (ROOT / f"build/{args.set}/{index}" / "sim.log").read_text().splitlines()
                         if line.startswith("Not a sign-off.")), "Netlists not stated by signoff")
        lines += [f"## {label}", "", f"`{' '.join(command)}`", "", netlists.removeprefix("Not a sign-off. ") + ".", ""]
        if bad and not found:
            lines += ["The run failed and printed no figures; its log is not kept in the project.", ""]
        if found:
            lines += ["| Bench | Corner | " + " | ".join(names) + " |",
                      "|---|---" + "|---" * len(names) + "|"]
            lines += [f"| {bench} | {corner} | " + " | ".join(values.get(name, "-") for name in names)
                      + " |" for bench, corner, values in found]
            lines.append("")
        if broken:
            lines += ["Runs that gave no figures:", ""] + [f"- {text}" for text in broken] + [""]
    if args.set == "step":
        lines += step_changes(tables)
    out = ROOT / "doc" / f"{args.set}.md"
    out.write_text("\n".join(lines))
    print(f"wrote {out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
