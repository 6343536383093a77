"""Device terminal stress"""

import argparse
import itertools
import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from lasdemod import raw, stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "lasdemod.spice"
ANTENNA = ROOT / "benches" / "antenna.spice"
DUT = "Xdut rf range trim3 trim2 trim1 trim0 out vdd 0 lasdemod"

# terminals of the kit devices, in the order of their instance lines
MOS = ("drain", "gate", "source", "bulk")
RESISTOR = ("plus", "minus", "bulk")
TERMINALS = {
    "sg13_lv_nmos": MOS,
    "sg13_lv_pmos": MOS,
    "sg13_hv_nmos": MOS,
    "sg13_hv_pmos": MOS,
    "cap_cmim": ("plus", "minus"),
    "rppd": RESISTOR,
    "rhigh": RESISTOR,
    "rsil": RESISTOR,
}

# Wire-load estimates and extracted parasitics are not devices.
PARASITICS = {"cparasitic"}
PASSIVE_LETTERS = "rcl"

# stress bench timing in ns: supply ramp, carrier onset, data, stop and restart
RAMP = 500
ONSET = 600
DATA = 1500
PATTERN = "1011"
BIT = 200
STOP = 2300
RESTART = 2800
END = 3500
EDGE = 5

# The judged window opens once the bias is up. Before that, the quasi-static charge partition
# of the long mirror devices pumps their floating drains to several volts as vbp is kicked
# down, which the real channel, filling from its source, would not do.
SETTLED = 1000
AMPLITUDE = 0.6
FATAL = ("error", "timestep too small", "aborted", "singular matrix", "no convergence")


class StressError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: dict


@dataclass
class Stress:
    device: str
    model: str
    pair: tuple
    volts: float
    time: float


def logical_lines(text, source):
    """Lines of a netlist with continuations joined and comments removed."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$\s", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise StressError(f"{source}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


def parse(text, source="netlist", subcircuits=None):
    """Subcircuit definitions of a netlist: {name: (ports, [(line, tokens), ...])}."""
    subcircuits = {} if subcircuits is None else subcircuits
    current = None
    for number, line in logical_lines(text, source):
        tokens = line.lower().replace("(", " ").replace(")", " ").split()
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise StressError(f"{source}:{number}: .subckt inside .subckt {current[0]}")
            if len(tokens) < 2:
                raise StressError(f"{source}:{number}: .subckt without a name")
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            current = (tokens[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise StressError(f"{source}:{number}: .ends without .subckt")
            name, ports, body = current
            if name in subcircuits:
                raise StressError(f"{source}:{number}: subcircuit {name} defined twice")
            subcircuits[name] = (ports, body)
            current = None
        elif current is not None and not keyword.startswith("."):
            current[2].append((f"{source}:{number}", tokens))
    if current is not None:
        raise StressError(f"{source}: subcircuit {current[0]} has no .ends (truncated netlist?)")
    return subcircuits


def instance(tokens, where):
    """Nets and model of an X instance line."""
    fields = [token for token in tokens[1:] if "=" not in token and token != "params:"]
    if len(fields) < 2:
        raise StressError(f"{where}: instance {tokens[0]} has no nets or no model")
    return fields[:-1], fields[-1]


def flatten(subcircuits, line=DUT):
    """Every device below one instance line, its nets named as ngspice names them."""
    tokens = line.lower().split()
    nets, model = instance(tokens, "top")
    devices = []
    _expand(subcircuits, model, tokens[0], dict(zip(_ports(subcircuits, model, nets, "top"), nets)),
            devices, [model])
    if not devices:
        raise StressError(f"{model} contains no device")
    return devices


def _ports(subcircuits, model, nets, where):
    if model not in subcircuits:
        raise StressError(f"{where}: no subcircuit {model}")
    ports = subcircuits[model][0]
    if len(ports) != len(nets):
        raise StressError(f"{where}: {model} has {len(ports)} ports, the instance gives {len(nets)}")
    return ports


def _expand(subcircuits, model, path, mapping, devices, stack):
    def net(name):
        if name in mapping:
            return mapping[name]
        return "0" if name in ("0", "gnd") else f"{path}.{name}"

    for where, tokens in subcircuits[model][1]:
        name = tokens[0]
        letter = name[0]
        if letter == "x":
            nets, child = instance(tokens, where)
            if child in TERMINALS:
                terminals = TERMINALS[child]
                if len(nets) != len(terminals):
                    raise StressError(f"{where}: {child} {name} has {len(nets)} nets, "
                                      f"not {len(terminals)}")
                devices.append(Device(f"{path}.{name}", child,
                                      {terminal: net(node) for terminal, node in zip(terminals, nets)}))
            elif child in PARASITICS:
                continue
            elif child in subcircuits:
                if child in stack:
                    raise StressError(f"{where}: {child} instantiates itself")
                ports = _ports(subcircuits, child, nets, where)
                _expand(subcircuits, child, f"{path}.{name}",
                        {port: net(node) for port, node in zip(ports, nets)}, devices, stack + [child])
            else:
                raise StressError(f"{where}: {name} is an unknown subcircuit or device model {child}")
        elif letter == "m":
            if len(tokens) < 6:
                raise StressError(f"{where}: MOSFET {name} has fewer than four nets")
            devices.append(Device(f"{path}.{name}", tokens[5],
                                  {terminal: net(node) for terminal, node in zip(MOS, tokens[1:5])}))
        elif letter in PASSIVE_LETTERS:
            continue
        else:
            raise StressError(f"{where}: element {name} is not a device that this measurement knows")


def nets(devices):
    """Every net that a device touches, ground excluded."""
    return sorted({node for device in devices for node in device.nets.values() if node != "0"})


def peak(time, values):
    """Largest value of a sampled waveform, refined by a parabola through its neighbours."""
    index = int(np.argmax(values))
    best = float(values[index])
    if 0 < index < len(values) - 1:
        t0, t1, t2 = time[index - 1:index + 2]
        y0, y1, y2 = values[index - 1:index + 2]
        if t0 < t1 < t2:
            # vertex of the Lagrange parabola through the three samples
            d01, d12, d02 = (y1 - y0) / (t1 - t0), (y2 - y1) / (t2 - t1), t2 - t0
            curvature = (d12 - d01) / d02
            if curvature < 0:
                vertex = (t0 + t1) / 2 - d01 / (2 * curvature)
                if t0 <= vertex <= t2:
                    value = y1 + d01 * (vertex - t1) + curvature * (vertex - t0) * (vertex - t1)
                    if value > best:
                        return value, vertex
    return best, float(time[index])


def measure(devices, plot, start=0.0, bulk=False):
    """Worst terminal pair of every device from start on, the worst device first.

    Pairs with the bulk are left out, or with bulk set they are the only ones measured, so the
    gate, channel and capacitor stress stays apart from the reverse bias of wells and substrate.
    """
    time = np.asarray(plot.scale, dtype=float)
    if len(time) < 3:
        raise StressError(f"{plot.path}: only {len(time)} points")
    if np.any(np.diff(time) < 0):
        raise StressError(f"{plot.path}: time runs backwards")
    keep = time >= start
    if keep.sum() < 3:
        raise StressError(f"{plot.path}: the run ends before {start * 1e6:.3f} us")
    time = time[keep]

    waveforms = {}

    def voltage(node):
        if node == "0":
            return np.zeros(len(time))
        if node not in waveforms:
            key = f"v({node})"
            if key not in plot:
                raise StressError(f"{plot.path}: net {node} is not saved")
            values = np.asarray(plot[key], dtype=float)[keep]
            if not np.all(np.isfinite(values)):
                raise StressError(f"{plot.path}: v({node}) is not finite")
            waveforms[node] = values
        return waveforms[node]

    # each pair of nets once, whichever device asks first
    pairs = {}
    results = []
    for device in devices:
        worst = None
        for first, second in itertools.combinations(device.nets, 2):
            if ("bulk" in (first, second)) != bulk:
                continue
            nodes = tuple(sorted((device.nets[first], device.nets[second])))
            if nodes[0] == nodes[1]:
                continue
            if nodes not in pairs:
                pairs[nodes] = peak(time, np.abs(voltage(nodes[0]) - voltage(nodes[1])))
            volts, moment = pairs[nodes]
            if worst is None or volts > worst.volts:
                worst = Stress(device.name, device.model, (first, second), volts, moment)
        if worst is not None:
            results.append(worst)
    if not results:
        raise StressError("no device has two terminals on different nets")
    return sorted(results, key=lambda item: -item.volts)


def describe(item):
    return (f"{item.device} ({item.model}) {item.pair[0]}-{item.pair[1]} "
            f"{item.volts:.3f} V at {item.time * 1e6:.4f} us")


def report(results, label, limit, show):
    """Print the worst device and every device near the limit."""
    worst = results[0]
    print(f"stress: {label}worst {describe(worst)}", file=sys.stderr)
    near = [item for item in results if item.volts > limit - 0.2]
    for item in results[:max(len(near), show)]:
        print(f"stress: {label}  {describe(item)}", file=sys.stderr)
    print(f"max_stress_v = {worst.volts:.4f}", flush=True)


def read_netlists(paths):
    subcircuits = {}
    for path in paths:
        path = pathlib.Path(path)
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise StressError(f"{path}: cannot read ({error})") from None
        parse(text, path.name, subcircuits)
    return subcircuits


def envelope():
    """Carrier on after the supply ramp, a few bits, then stopped and restarted."""
    chips = stimulus.chips(PATTERN)
    chip = BIT / 2
    points = [(0.0, 0.0), (ONSET, 0.0), (ONSET + EDGE, 1.0)]
    level = 1.0
    for index, target in enumerate(chips):
        moment = DATA + index * chip
        if target != level:
            points += [(moment, level), (moment + EDGE, target)]
            level = target
    points += [(STOP, level), (STOP + EDGE, 0.0), (RESTART, 0.0), (RESTART + EDGE, 1.0), (END, 1.0)]
    return points


def deck(header, netlist, vdd, selected, saved, amplitude=AMPLITUDE):
    level = vdd if selected else 0
    save = [f"v({node})" for node in saved]
    save_lines = [".save " + " ".join(save[index:index + 8]) for index in range(0, len(save), 8)]
    return "\n".join([
        f"* lasdemod stress, range {selected}",
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        f".include {ANTENNA}",
        f".param amp={amplitude}",
        "",
        "* supply, range and trim pins",
        f"Vdd vdd 0 PWL(0 0 {RAMP}n {vdd})",
        f"Vload vload 0 PWL(0 0 {RAMP}n {vdd})",
        f"Vrange range 0 PWL(0 0 {RAMP}n {level})",
        f"Vtrim3 trim3 0 PWL(0 0 {RAMP}n {vdd})",
        "Vtrim2 trim2 0 0",
        "Vtrim1 trim1 0 0",
        "Vtrim0 trim0 0 0",
        "",
        "* carrier on, stopped and restarted",
        stimulus.pwl_line("envelope", envelope()),
        "Xantenna envelope rf 0 antenna_fixture",
        "",
        DUT,
        "Xload load out vload 0 sg13g2_inv_1",
        "",
        *save_lines,
        f".tran 20p {END}n 0 20p",
        ".control",
        "set filetype=binary",
        "run",
        "write stress.raw",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, text, name):
    from lasdemod.trim import spiceinit

    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    raw_path = folder / "stress.raw"
    raw_path.unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, text=True)
    output = (folder / f"{name}.log").read_text().lower()
    failures = [line for line in output.splitlines() if any(word in line for word in FATAL)
                and "warning" not in line]
    if result.returncode != 0 or failures:
        reason = failures[0].strip() if failures else f"exit status {result.returncode}"
        raise StressError(f"ngspice failed on {name}.sp: {reason}")
    target = folder / f"{name}.raw"
    raw_path.replace(target)
    return target


def bench(args):
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise StressError(f"{missing.args[0]} is not set") from None
    except ValueError:
        raise StressError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}") from None
    folder.mkdir(parents=True, exist_ok=True)

    # flatten the netlists as simulated
    devices = flatten(read_netlists([netlist, TOP]))
    saved = nets(devices)
    print(f"stress: corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {vdd} V, "
          f"{len(devices)} devices on {len(saved)} nets", file=sys.stderr)

    worst = None
    for selected in (1, 0):
        name = f"stress_range{selected}"
        print(f"stress: simulating range {selected}", file=sys.stderr, flush=True)
        path = simulate(folder, deck(header, netlist, vdd, selected, saved, args.amp), name)
        print(f"stress: {path.name} holds {path.stat().st_size / 1e6:.0f} MB", file=sys.stderr)
        plot = raw.read(path)

        # report the start-up window apart from the judged one
        early = measure(devices, plot)[0]
        print(f"stress: range {selected}: from 0 us, including the supply ramp and bias start, "
              f"worst {describe(early)}", file=sys.stderr)
        print(f"startup_stress_v = {early.volts:.4f}", flush=True)
        results = measure(devices, plot, SETTLED * 1e-9)
        report(results, f"range {selected}: from {SETTLED / 1e3:g} us, ", args.limit, args.show)

        # report the wells and substrate apart, against no limit
        body = measure(devices, plot, SETTLED * 1e-9, bulk=True)[0]
        print(f"stress: range {selected}: largest bulk bias {describe(body)}", file=sys.stderr)
        print(f"max_bulk_v = {body.volts:.4f}", flush=True)
        if worst is None or results[0].volts > worst.volts:
            worst = results[0]
    print(f"stress: worst of both ranges {describe(worst)}", file=sys.stderr)


def offline(args):
    devices = flatten(read_netlists(args.netlist), args.top)
    results = measure(devices, raw.read(args.raw), args.start_us * 1e-6)
    report(results, "", args.limit, args.show)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lasdemod.stress", description=__doc__)
    parser.add_argument("--limit", type=float, default=1.5, help="list devices within 0.2 V of this")
    parser.add_argument("--show", type=int, default=10, help="devices listed at least")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("bench", help="simulate both ranges under signoff and measure")
    run.add_argument("--amp", type=float, default=AMPLITUDE, help="carrier amplitude in V")
    check = commands.add_parser("measure", help="measure a raw file that is already written")
    check.add_argument("--raw", required=True)
    check.add_argument("--netlist", action="append", required=True,
                       help="netlist with the subcircuits, repeated for each file")
    check.add_argument("--top", default=DUT, help="instance line of the block in the bench")
    check.add_argument("--start-us", type=float, default=0.0)
    args = parser.parse_args(argv)
    try:
        bench(args) if args.command == "bench" else offline(args)
    except (StressError, raw.RawError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
