"""Capacitance per net of the drawn blocks"""

import argparse
import pathlib
import re
import subprocess
import sys
from collections import defaultdict

from lasdemod import blocks

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/lasdemod.toml"
FOLDER = ROOT / "build" / "capacitance"
GROUND = {"0", "vss", "gnd"}
SUPPLIES = {"vdd", "vss", "0", "gnd"}
MOS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
TERMINALS = "dgsb"
PARAMETERS = ("cgg", "cdd", "css", "cbb", "cgd", "cdg", "cgs", "csg", "cds", "csd",
              "cgb", "cbg", "cdb", "cbd", "csb", "cbs", "cgsol", "cgdol", "cjs", "cjd")

# budgets of the extracted column, device and wire together, fF
BUDGETS = {"lasdemod_slicer": {"cmp": 8.0, "mirror": 6.0, "hold": 6.0, "a": 12.0, "b": 12.0}}

# operating point of each block: its instance line and the sources around it, typical corner
FIXTURES = {
    "lasdemod_slicer": [
        "Xbias vbp vbn vcp vdd 0 lasdemod_bias",
        "Venv env 0 0.2",
        "Vref ref 0 0.2",
        "Vt3 trim3 0 {vdd}",
        "Vt2 trim2 0 0",
        "Vt1 trim1 0 0",
        "Vt0 trim0 0 0",
        "Xdut env ref trim3 trim2 trim1 trim0 out vbp vbn vdd 0 lasdemod_slicer",
    ],
    "lasdemod_shifter": [
        "Xbias vbp vbn vcp vdd 0 lasdemod_bias",
        "Vrf rf 0 0",
        "Vrange range 0 {vdd}",
        "Xdut rf env rg range vbp vcp vdd 0 lasdemod_shifter",
    ],
}
NUMBER = re.compile(r"^\s*@n\.xdut\.(\S+?)\.n\S+\[(\w+)\]\s*=\s*(\S+)")


def subckt(text, name):
    """Port list, devices and capacitors of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in text.replace("\n+", " ").splitlines():
        line = raw.split(";")[0].strip()
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside and not line.startswith("*"):
            lines.append(words)
    if not inside:
        raise ValueError(f"no subcircuit {name}")
    devices, capacitors = [], []
    for words in lines:
        kind = words[0][0].upper()
        if kind == "X" and len(words) > 5 and words[5] in MOS:
            devices.append((words[0].lower(), dict(zip(TERMINALS, words[1:5])), words[5]))
        elif kind == "C":
            capacitors.append((words[1], words[2], value(words[3])))
    return ports, devices, capacitors


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.match(r"^([-+0-9.eE]+)([a-zA-Z]?)", text)
    number, suffix = float(match.group(1)), match.group(2).lower()
    return number * scale.get(suffix, 1.0)


def wire(capacitors):
    """Extracted wire capacitance per net: to ground, to other nets, and each coupling."""
    grounded, coupled = defaultdict(float), defaultdict(float)
    pairs = defaultdict(float)
    for first, second, farads in capacitors:
        for net, other in ((first, second), (second, first)):
            if net in GROUND:
                continue
            if other in GROUND:
                grounded[net] += farads
            else:
                coupled[net] += farads
                pairs[net, other] += farads
    return grounded, coupled, pairs


def terminal_capacitance(values):
    """Each terminal's capacitance to everything else, from the model's operating point."""
    return {
        "g": values["cgg"] + values["cgsol"] + values["cgdol"],
        "d": values["cdd"] + values["cgdol"] + values["cjd"],
        "s": values["css"] + values["cgsol"] + values["cjs"],
        "b": values["cbb"] + values["cjs"] + values["cjd"],
    }


def between(values, first, second):
    """Capacitance between two terminals, intrinsic (both transcapacitances) and extrinsic."""
    key = "".join(sorted(first + second, key=TERMINALS.index))
    intrinsic = (values.get(f"c{first}{second}", 0.0) + values.get(f"c{second}{first}", 0.0)) / 2
    extrinsic = {"gd": values["cgdol"], "gs": values["cgsol"], "sb": values["cjs"],
                 "db": values["cjd"]}.get(key, 0.0)
    return abs(intrinsic) + extrinsic


def device_capacitance(devices, operating):
    """Capacitance per net from its devices, terminals that share a net counted once."""
    totals = defaultdict(float)
    for name, nets, _ in devices:
        values = operating[name]
        own = terminal_capacitance(values)
        for terminal, net in nets.items():
            totals[net] += own[terminal]
        for index, first in enumerate(TERMINALS):
            for second in TERMINALS[index + 1:]:
                if nets[first] == nets[second]:
                    totals[nets[first]] -= 2 * between(values, first, second)
    return totals


def operating_point(cell, netlist, folder):
    """Run the block at its operating point and read every device's capacitances."""
    _, devices, _ = subckt(netlist.read_text(), cell)
    lines = [f"{cell} operating point", *blocks.header_lines(blocks.corner_named("typical")),
             f".include {netlist}", f".include {ROOT / 'spice' / 'lasdemod_bias.spice'}",
             "Vdd vdd 0 {vdd}", *FIXTURES[cell], ".control", "op"]
    for name, _, model in devices:
        lines += [f"print @n.xdut.{name}.{MOS[model]}[{parameter}]" for parameter in PARAMETERS]
    lines += [".endc", ".end"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(blocks.spiceinit())
    print(f"{cell}: operating point of {netlist.name} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "op.log").write_text(result.stdout + result.stderr)
    operating = defaultdict(dict)
    for line in result.stdout.splitlines():
        match = NUMBER.match(line)
        if match:
            operating[match.group(1)][match.group(2)] = float(match.group(3))
    missing = [name for name, _, _ in devices if len(operating.get(name, {})) != len(PARAMETERS)]
    if result.returncode != 0 or missing:
        raise SystemExit(f"{cell}: operating point failed or left out {len(missing)} devices, "
                         f"see {folder / 'op.log'}")
    return devices, operating


def table(cell, schematic, extracted):
    """Markdown rows: every signal net of the block, schematic against extracted."""
    ports, _, capacitors = subckt(extracted.read_text(), cell)
    schematic_devices = device_capacitance(*operating_point(cell, schematic, FOLDER / cell / "schematic"))
    extracted_devices = device_capacitance(*operating_point(cell, extracted, FOLDER / cell / "extracted"))
    grounded, coupled, pairs = wire(capacitors)
    budgets = BUDGETS.get(cell, {})
    nets = sorted((set(schematic_devices) | set(grounded) | set(coupled)) - SUPPLIES,
                  key=lambda net: (net not in budgets, net in ports, net))
    rows = ["| Net | Schematic devices, fF | Drawn devices, fF | Wire to ground, fF "
            "| Wire to other nets, fF | Extracted total, fF | Budget, fF | Largest coupling |",
            "|---|---|---|---|---|---|---|---|"]
    worst = []
    for net in nets:
        total = extracted_devices[net] + grounded[net] + coupled[net]
        neighbours = sorted(((farads, other) for (first, other), farads in pairs.items()
                             if first == net), reverse=True)
        largest = ", ".join(f"{other} {farads * 1e15:.1f}" for farads, other in neighbours[:2])
        budget = budgets.get(net)
        if budget is not None and total * 1e15 > budget:
            worst.append(f"{net} {total * 1e15:.1f} fF against {budget:g} fF")
        rows.append(f"| {net}{' (port)' if net in ports else ''} | {schematic_devices[net] * 1e15:.1f} "
                    f"| {extracted_devices[net] * 1e15:.1f} | {grounded[net] * 1e15:.1f} "
                    f"| {coupled[net] * 1e15:.1f} | {total * 1e15:.1f} "
                    f"| {'' if budget is None else f'{budget:g}'} | {largest or '-'} |")
    return rows, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc" / "capacitance.md"))
    parser.add_argument("--run", default="make capacitance",
                        help="the run named in the record, with its commit")
    args = parser.parse_args(argv)

    extracted = FOLDER / "extracted"
    print(f"extracting the drawn blocks into {extracted}", flush=True)
    result = subprocess.run(["signoff", "extract", CONFIG, "--to", str(extracted)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        return 1
    lines = ["# Capacitance per net", "",
             "Each drawn block's nets at the typical corner, from `python3 -m lasdemod.capacitance` "
             f"({args.run}). Device capacitance is the sum of each device terminal's capacitance at the "
             "block's operating point (the model's intrinsic, overlap and junction capacitances, "
             "terminals that share a net counted once), on the schematic and on the extracted "
             "netlist, which carries the drawn junction areas. The wire columns are the extracted "
             "capacitors. The slicer sits at env = ref = 0.2 V and code 1000, the shifter at rf = 0 V "
             "in the fast range. Designed capacitors (cap_cmim) and resistor bodies are left out.", ""]
    failed = []
    for cell in ("lasdemod_slicer", "lasdemod_shifter"):
        rows, worst = table(cell, ROOT / "spice" / f"{cell}.spice", extracted / f"{cell}.spice")
        lines += [f"## {cell}", "", *rows, ""]
        if worst:
            lines += ["Over budget: " + ", ".join(worst) + ".", ""]
            failed += worst
    out = pathlib.Path(args.out)
    out.write_text("\n".join(lines))
    print(f"wrote {out}")
    for text in failed:
        print(f"over budget: {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
