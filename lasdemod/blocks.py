"""Block benches at a corner"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lasdemod.limits.toml"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
FIGURE = re.compile(r"^\s*[a-z][a-z0-9_]* = \S+\s*$")
PROCESS_NAMES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


# crossings of the specification's ranges that the three corners miss
CROSSINGS = {
    "ss_hot_low": {"process": "ss", "vdd": 1.1, "temp": 70},
    "ss_cold_high": {"process": "ss", "vdd": 1.3, "temp": 0},
    "ff_hot_low": {"process": "ff", "vdd": 1.1, "temp": 70},
    "ff_cold_high": {"process": "ff", "vdd": 1.3, "temp": 0},
    "ss_bcs_passives": {"process": "ss", "vdd": 1.2, "temp": 27, "res": "bcs", "cap": "bcs"},
    "ff_wcs_passives": {"process": "ff", "vdd": 1.2, "temp": 27, "res": "wcs", "cap": "wcs"},
}


def corner_named(name):
    known = corners()
    if name in known:
        return known[name]
    if name in CROSSINGS:
        return {"name": name, **CROSSINGS[name]}
    raise SystemExit(f"unknown corner {name}: one of {', '.join(list(known) + list(CROSSINGS))}")


def header_lines(corner):
    process = corner["process"]
    res = corner.get("res", PROCESS_NAMES[process])
    cap = corner.get("cap", PROCESS_NAMES[process])
    models = MODELS / "models"
    lines = [
        f"* corner {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return lines


def spiceinit():
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' '{ROOT / 'benches'}' )")
    return "\n".join(lines) + "\n"


def deck_path(bench):
    """A block bench, or a signoff deck that includes its own cells (such as bias)."""
    for path in (ROOT / "benches" / "blocks" / f"{bench}.spice", ROOT / "benches" / f"{bench}.spice"):
        if path.exists():
            return path
    raise SystemExit(f"no bench {bench} under benches/blocks or benches")


def run(bench, corner_name, params, folder=None):
    corner = corner_named(corner_name)
    deck = deck_path(bench).read_text().splitlines()
    tag = corner_name + "".join(f"_{name}{value}" for name, value in params.items())
    folder = pathlib.Path(folder or ROOT / "build" / "blocks" / bench / tag)
    folder.mkdir(parents=True, exist_ok=True)

    # put the corner right below the title line and the bench parameters last
    # ngspice keeps the last .param of a name, so a deck's default gives way to --param
    body = deck[1:]
    end = len(body)
    while end and body[end - 1].strip().lower() in ("", ".end"):
        end -= 1
    overrides = [f".param {name}={value}" for name, value in params.items()]
    text = [deck[0]] + header_lines(corner) + body[:end] + overrides + [".end"]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    (folder / ".spiceinit").write_text(spiceinit())

    print(f"{bench} at {tag}: running in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or "error" in result.stdout.lower().replace("errors =", "")
    return result.stdout, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    args = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in args.param)

    output, failed = run(args.bench, args.corner, params)
    for line in output.splitlines():
        if FIGURE.match(line):
            print(f"  {line.strip()}")
    if failed:
        print(f"{args.bench}: ngspice failed, see build/blocks/{args.bench}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
