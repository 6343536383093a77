"""Block benches at the crossings of the ranges"""

import argparse
import concurrent.futures
import pathlib
import sys

from lasdemod import blocks

BENCHES = ("shifter", "shifter_slow", "reference", "slicer", "bias")
DOC = blocks.ROOT / "doc" / "crossings.md"
CONDITIONS = {
    "ss_hot_low": "ss, 1.1 V, 70 C",
    "ss_cold_high": "ss, 1.3 V, 0 C",
    "ff_hot_low": "ff, 1.1 V, 70 C",
    "ff_cold_high": "ff, 1.3 V, 0 C",
    "ss_bcs_passives": "ss, bcs passives, 1.2 V, 27 C",
    "ff_wcs_passives": "ff, wcs passives, 1.2 V, 27 C",
}


def figures(output):
    found = {}
    for line in output.splitlines():
        if blocks.FIGURE.match(line):
            name, value = (part.strip() for part in line.split("=", 1))
            found[name] = f"{found[name]} / {value}" if name in found else value
    return found


def measure(bench, crossing):
    output, failed = blocks.run(bench, crossing, {})
    return bench, crossing, figures(output), failed


def table(bench, results):
    names = []
    for crossing in CONDITIONS:
        names += [name for name in results[crossing][0] if name not in names]
    lines = [f"### {bench}", "", "| Figure | " + " | ".join(CONDITIONS) + " |",
             "|---" * (len(CONDITIONS) + 1) + "|"]
    for name in names:
        cells = [results[crossing][0].get(name, "-") for crossing in CONDITIONS]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    failed = [crossing for crossing in CONDITIONS if results[crossing][1]]
    if failed:
        lines += ["", f"ngspice failed at {', '.join(failed)} (logs under build/blocks/{bench})."]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--out", type=pathlib.Path, default=DOC)
    args = parser.parse_args(argv)
    benches = args.bench or list(BENCHES)

    # run every bench at every crossing
    results = {bench: {} for bench in benches}
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(measure, bench, crossing) for bench in benches for crossing in CONDITIONS]
        for job in concurrent.futures.as_completed(jobs):
            bench, crossing, found, failed = job.result()
            print(f"{bench} at {crossing}: {len(found)} figures{', FAILED' if failed else ''}",
                  flush=True)
            results[bench][crossing] = (found, failed)

    # write the tables
    lines = ["# Block benches at the crossings", "",
             "Written by `python3 -m lasdemod.crossings` (`make crossings`), schematic netlists.",
             "The columns are the crossings of process, supply and temperature, and of transistors",
             "against passives, that the three sign-off corners miss.", ""]
    lines += [f"| {name} | {text} |" for name, text in [("Crossing", "Conditions"), ("---", "---")]]
    lines += [f"| {name} | {text} |" for name, text in CONDITIONS.items()]
    for bench in benches:
        lines += [""] + table(bench, results[bench])
    args.out.write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    return 1 if any(failed for bench in results.values() for _, failed in bench.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
