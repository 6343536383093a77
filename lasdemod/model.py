"""Clamp model of the level shifter"""

import argparse
import os
import pathlib
import subprocess
import sys
import time as clock
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.special import i0e

from lasdemod import raw, shift, stress
from lasdemod.trim import spiceinit

ROOT = pathlib.Path(__file__).resolve().parent.parent
ANTENNA = ROOT / "benches" / "antenna.spice"
CARRIER = shift.CARRIER
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
STAGES = ("v1", "sh")
FATAL = ("error", "timestep too small", "aborted", "singular matrix", "no convergence",
         "too many args")


class ModelError(Exception):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


# clamp diode law

@dataclass
class Diode:
    """I = I0 exp(V / (n Ut)) - IR(V), with IR the reverse leakage as measured."""

    saturation: float
    ideality: float
    thermal: float
    leakage_volts: np.ndarray
    leakage_amps: np.ndarray

    @property
    def slope(self):
        return self.ideality * self.thermal

    def leakage(self, volts):
        return np.interp(volts, self.leakage_volts, self.leakage_amps)

    def current(self, volts):
        return self.saturation * np.exp(np.asarray(volts) / self.slope) - self.leakage(volts)

    def cycle_mean(self, mean, amplitude):
        """Mean current over a carrier cycle of V = mean + amplitude cos(wt).

        The forward part is I0 exp(mean / nUt) I_0(amplitude / nUt), taken in logarithms
        through i0e so that large amplitudes do not overflow.
        """
        ratio = np.abs(amplitude) / self.slope
        exponent = np.log(self.saturation) + mean / self.slope + ratio + np.log(i0e(ratio))

        # cap the exponent, because the solver's trial steps can reach far above the clamp
        return np.exp(np.minimum(exponent, 300.0)) - self.leakage(mean)

    def equilibrium(self, current, amplitude=0.0):
        """Mean voltage at which the cycle mean of the forward part equals current."""
        ratio = np.abs(amplitude) / self.slope
        if current <= 0:
            raise ModelError(f"no equilibrium for a forward current of {current:.3g} A")
        return self.slope * (np.log(current / self.saturation) - ratio - np.log(i0e(ratio)))


def fit_diode(volts, current, thermal, knee=-0.15, low=1e-9, high=1e-6):
    """I0 and n from a DC sweep of the diode current (out of the clamp node), and its leakage.

    The leakage is the reverse current measured below the knee and held at its knee value
    above it. The forward law is fitted where the forward current lies between low and high,
    which spans the peak currents of a clamp near equilibrium.
    """
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if volts.shape != current.shape or volts.ndim != 1:
        raise ModelError("the sweep's voltages and currents must be 1-D and of equal length")
    order = np.argsort(volts)
    volts, current = volts[order], current[order]

    # reverse leakage as measured
    reverse = volts <= knee
    if reverse.sum() < 2:
        raise ModelError(f"the sweep holds fewer than two points below {knee} V")
    leakage_volts = volts[reverse]
    leakage_amps = -current[reverse]

    # forward law
    forward = current + leakage_amps[-1]
    inside = (volts > knee) & (forward >= low) & (forward <= high)
    if inside.sum() < 4:
        raise ModelError(f"the sweep holds {inside.sum()} points between {low:.1e} and "
                         f"{high:.1e} A of forward current, too few to fit")
    slope, intercept = np.polyfit(volts[inside], np.log(forward[inside]), 1)
    if slope <= 0:
        raise ModelError("the forward current does not rise with voltage")
    return Diode(saturation=float(np.exp(intercept)), ideality=float(1 / (slope * thermal)),
                 thermal=thermal, leakage_volts=leakage_volts, leakage_amps=leakage_amps)


# clamp stage

@dataclass
class Clamp:
    """A clamp node's diode and its compensation current against the node voltage."""

    diode: Diode
    compensation_volts: np.ndarray
    compensation_amps: np.ndarray

    def compensation(self, volts):
        return np.interp(volts, self.compensation_volts, self.compensation_amps)

    def net_current(self, mean, amplitude):
        """Ic + leakage - the diode's mean current over a carrier cycle, into the node."""
        return self.compensation(mean) - self.diode.cycle_mean(mean, amplitude)

    def idle(self):
        """Node voltage with no carrier, where the diode carries Ic."""
        volts = self.diode.equilibrium(self.compensation(0.0) + self.diode.leakage(0.0))
        return self.diode.equilibrium(self.compensation(volts) + self.diode.leakage(volts))


# capacitive network

@dataclass
class Network:
    """C1 from rf to v1, C2 from v1 to sh, the shunt capacitance of each node, and the
    carrier's division into each stage at a few bias levels of the clamp nodes."""

    c1: np.ndarray
    c2: np.ndarray
    shunt1: np.ndarray
    shunt2: np.ndarray
    levels: np.ndarray
    division1: np.ndarray
    division2: np.ndarray

    def at(self, level):
        pick = lambda values: float(np.interp(level, self.levels, values))
        return pick(self.c1), pick(self.c2), pick(self.shunt1), pick(self.shunt2)

    def matrix(self, level):
        """Charge balance of v1 and sh: the matrix that multiplies dV1/dt and dVsh/dt.

        rf's mean is 0, so C1 adds to v1's diagonal only.
        """
        c1, c2, shunt1, shunt2 = self.at(level)
        return np.array([[c1 + c2 + shunt1, -c2], [-c2, c2 + shunt2]])

    def division(self, level):
        return (float(np.interp(level, self.levels, self.division1)),
                float(np.interp(level, self.levels, self.division2)))


def network_from_ac(levels, drive, inject1, inject2, frequency=CARRIER):
    """Network from AC analyses at each bias level.

    drive: (v1, sh) with 1 V at rf. inject1 and inject2: (v1, sh) with 1 A into v1 or sh and
    rf held. The injections give the nodal impedance matrix, whose inverse is j w times the
    capacitance matrix, and the drive gives C1 from the division.
    """
    omega = 2 * np.pi * frequency
    rows = {name: [] for name in ("c1", "c2", "shunt1", "shunt2", "division1", "division2")}
    for response, first, second in zip(drive, inject1, inject2):
        impedance = np.array([[first[0], second[0]], [first[1], second[1]]], dtype=complex)
        capacitance = np.linalg.inv(impedance).imag / omega
        c2 = -(capacitance[0, 1] + capacitance[1, 0]) / 2
        division = np.abs(np.asarray(response, dtype=complex))
        c1 = float((capacitance @ np.asarray(response, dtype=complex).real)[0])
        rows["c1"].append(c1)
        rows["c2"].append(c2)
        rows["shunt1"].append(capacitance[0, 0] - c1 - c2)
        rows["shunt2"].append(capacitance[1, 1] - c2)
        rows["division1"].append(division[0])
        rows["division2"].append(division[1])
    levels = np.asarray(levels, dtype=float)
    order = np.argsort(levels)
    values = {name: np.asarray(column)[order] for name, column in rows.items()}
    if np.any(values["c1"] <= 0) or np.any(values["c2"] <= 0):
        raise ModelError("the AC analyses give a coupling capacitance of zero or less")
    return Network(levels=levels[order], **values)


# shifter in time

@dataclass
class Shifter:
    stage1: Clamp
    stage2: Clamp
    network: Network

    def rates(self, volts, amplitude):
        """dV1/dt and dVsh/dt for the slow means, with rf's carrier amplitude given."""
        level = (volts[0] + volts[1]) / 2
        division1, division2 = self.network.division(level)
        currents = np.array([self.stage1.net_current(volts[0], division1 * amplitude),
                             self.stage2.net_current(volts[1], division2 * amplitude)])
        return np.linalg.solve(self.network.matrix(level), currents)

    def idle(self):
        return np.array([self.stage1.idle(), self.stage2.idle()])

    def integrate(self, times, amplitudes, onset, instants):
        """Means of v1 and sh at each instant, integrated from their idle levels at onset
        under rf's carrier amplitude (times, amplitudes), linear between the points."""
        times = np.asarray(times, dtype=float)
        amplitudes = np.asarray(amplitudes, dtype=float)
        instants = np.asarray(instants, dtype=float)
        if instants.min() <= onset or instants.max() > times[-1]:
            raise ModelError("every instant must lie after onset and within the envelope")

        def derivative(moment, volts):
            return self.rates(volts, np.interp(moment, times, amplitudes))

        solution = solve_ivp(derivative, (onset, instants.max()), self.idle(), method="Radau",
                             t_eval=np.sort(instants), rtol=1e-6, atol=1e-7, max_step=20e-9)
        if not solution.success:
            raise ModelError(f"the clamp integration failed: {solution.message}")
        means = {moment: solution.y[:, index] for index, moment in enumerate(solution.t)}
        return np.array([means[moment] for moment in instants])


def carrier_envelope(time, values, start, stop, periods=4, frequency=CARRIER):
    """Carrier amplitude over consecutive windows of whole periods, at each window's centre."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise ModelError("time and waveform must be 1-D and of equal length")
    if start < time[0] or stop > time[-1]:
        raise ModelError(f"window {start:g} to {stop:g} s is outside the data")
    width = periods / frequency
    count = int(np.floor((stop - start) / width * (1 + 1e-9)))
    if count < 1:
        raise ModelError("the envelope window holds no whole window of periods")

    # quadrature products, integrated piecewise linearly
    phase = 2 * np.pi * frequency * time
    edges = start + width * np.arange(count + 1)
    parts = []
    for product in (values * np.cos(phase), values * np.sin(phase)):
        steps = np.diff(time) * (product[1:] + product[:-1]) / 2
        cumulative = np.concatenate(([0.0], np.cumsum(steps)))
        parts.append(np.diff(np.interp(edges, time, cumulative)) * 2 / width)
    return (edges[:-1] + edges[1:]) / 2, np.hypot(*parts)


# testbench decks

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path


SWEEP = (-0.8, 0.35, 0.005)
AC_LEVELS = (0.0, -0.25, -0.5)
AMPLITUDES = (0.4, 0.6)
INSTANTS = (1.5e-6, 2.5e-6)
ONSET = 50e-9
EDGE = 5e-9
WINDOW_PERIODS = 24
SLICER_GATE = "10f"


def compensation_devices(netlist):
    """The compensation cascode that feeds each clamp node: a PMOS with its well at vdd and
    its channel on the node."""
    subcircuits = stress.parse(pathlib.Path(netlist).read_text(), pathlib.Path(netlist).name)
    if "lasdemod_shifter" not in subcircuits:
        raise ModelError(f"{netlist} holds no lasdemod_shifter")
    ports, body = subcircuits["lasdemod_shifter"]
    found = {node: [] for node in STAGES}
    for where, tokens in body:
        if not tokens[0].startswith("x"):
            continue
        nets, model = stress.instance(tokens, where)
        if model != "sg13_lv_pmos" or len(nets) != 4:
            continue
        drain, gate, source, bulk = nets
        for node in STAGES:
            if node in (drain, source) and bulk == ports[ports.index("vdd")]:
                found[node].append(tokens[0])
    for node, names in found.items():
        if not names:
            raise ModelError(f"no compensation device on {node} in {netlist}")
    return found


def ids(instance, device):
    return f"@n.{instance}.{device}.nsg13_lv_pmos[ids]"


def blocks_deck(corner, devices):
    saved = ["i(vhold1)", "i(vhold2)", "v(xdut.v1)", "v(xdut.sh)"]
    saved += [ids("xdut", device) for names in devices.values() for device in names]
    start, stop, step = SWEEP
    lines = [
        "* lasdemod clamp model, diode sweeps and division",
        f".include {corner.header}",
        f".include {corner.netlist}",
        ".options reltol=1e-3 method=trap",
        "",
        "* supply on, fast range, rf held at ground",
        "Vdd vdd 0 {vdd}",
        "Vrange range 0 {vdd}",
        "Vrf rf 0 dc 0 ac 0",
        "",
        "Xbias vbp vbn vcp vdd 0 lasdemod_bias",
        "Xdut rf env rg range vbp vcp vdd 0 lasdemod_shifter",
        "Xref env ref range vdd 0 lasdemod_ref",
        f"Cslicer env 0 {SLICER_GATE}",
        "",
        "* clamp nodes held through 1 H, a short at DC and open at the carrier",
        "Vhold1 hold1 0 0",
        "Lhold1 hold1 xdut.v1 1",
        "Vhold2 hold2 0 0",
        "Lhold2 hold2 xdut.sh 1",
        "Iac1 0 xdut.v1 dc 0 ac 0",
        "Iac2 0 xdut.sh dc 0 ac 0",
        "",
        ".control",
        "set filetype=binary",
        "set appendwrite",
        "save " + " ".join(saved),
        "",
        "* diode sweeps, one node at a time",
        f"dc vhold1 {start} {stop} {step}",
        "write sweep_v1.raw",
        f"dc vhold2 {start} {stop} {step}",
        "write sweep_sh.raw",
    ]
    for level in AC_LEVELS:
        lines += [
            "",
            f"* division and capacitances with both nodes at {level} V",
            f"alter vhold1 dc = {level}",
            f"alter vhold2 dc = {level}",
        ]
        for source in ("vrf", "iac1", "iac2"):
            lines += [f"alter @{source}[acmag] = 1",
                      f"ac lin 1 {CARRIER:g} {CARRIER:g}",
                      "write division.raw v(xdut.v1) v(xdut.sh)",
                      f"alter @{source}[acmag] = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def transient_deck(corner):
    tags = [f"{round(amplitude * 1e3)}" for amplitude in AMPLITUDES]
    stop = float(f"{ONSET + max(INSTANTS) + (WINDOW_PERIODS / 2 + 2) / CARRIER:.6e}")
    lines = [
        "* lasdemod clamp model, shifters in time",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ANTENNA}",
        ".options reltol=1e-3 method=trap",
        f".param amp={AMPLITUDES[0]}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vrange range 0 {vdd}",
    ]
    # One bias feeds both shifters. Its lines then carry the gates of two shifters, which
    # changes no DC current and only slows the bias start, which ends before onset.
    lines += ["", "Xbias vbp vbn vcp vdd 0 lasdemod_bias"]
    saved = []
    for amplitude, tag in zip(AMPLITUDES, tags):
        # The fixture scales its EMF by amp, so the envelope carries the ratio to the first
        # amplitude and both shifters share one .param.
        level = amplitude / AMPLITUDES[0]
        lines += [
            "",
            f"* {tag} mV carrier from {ONSET * 1e9:g} ns, env loaded by the reference and slicer gate",
            f"Venv{tag} env{tag} 0 PWL(0 0 {ONSET:.4e} 0 {ONSET + EDGE:.4e} {level:g})",
            f"Xantenna{tag} env{tag} rf{tag} 0 antenna_fixture",
            f"Xs{tag} rf{tag} out{tag} rg{tag} range vbp vcp vdd 0 lasdemod_shifter",
            f"Xref{tag} out{tag} ref{tag} range vdd 0 lasdemod_ref",
            f"Cslicer{tag} out{tag} 0 {SLICER_GATE}",
        ]
        saved += [f"v(rf{tag})", f"v(xs{tag}.v1)", f"v(xs{tag}.sh)"]
    lines += [
        "",
        ".save " + " ".join(saved),
        f".tran 20p {stop:.6e} 0 20p",
        ".control",
        "set filetype=binary",
        "* a settled supply before onset, from idle time where Newton iteration fails",
        "optran 1 1 1 100n 40u 0",
        "run",
        "write shifters.raw " + " ".join(saved),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), tags, stop


def simulate(folder, name, text, timeout=1800):
    """Run one deck in batch mode and fail on any sign of a failed simulation."""
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    started = clock.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, text=True,
                                stdout=log.open("w"), stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"ngspice ran longer than {timeout} s on {name}.sp") from None
    output = log.read_text().lower()
    failures = [line.strip() for line in output.splitlines()
                if any(word in line for word in FATAL) and "warning" not in line]
    if result.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit status {result.returncode}"
        raise ModelError(f"ngspice failed on {name}.sp: {reason} (see {log})")
    print(f"model: {name}.sp took {clock.monotonic() - started:.0f} s", file=sys.stderr)


def read_sweep(path, hold, devices, instance="xdut"):
    """Node voltage, the current that the circuit drives into the held node, and Ic."""
    plot = raw.read(path)
    start, stop, step = SWEEP
    volts = plot.scale.real
    expected = int(round((stop - start) / step)) + 1
    if len(volts) != expected:
        raise ModelError(f"{path} holds {len(volts)} sweep points, not {expected}")
    into = plot[f"i({hold})"].real
    compensation = sum(np.abs(plot[f"i({ids(instance, device)})"].real) for device in devices)
    return volts, into, compensation


def read_division(path):
    plots = raw.read_all(path)
    expected = 3 * len(AC_LEVELS)
    if len(plots) != expected:
        raise ModelError(f"{path} holds {len(plots)} AC analyses, not {expected}")
    values = [(plot["v(xdut.v1)"][0], plot["v(xdut.sh)"][0]) for plot in plots]
    return values[0::3], values[1::3], values[2::3]


def blocks(corner):
    """Clamps and network at the corner, from the DC sweeps and AC analyses."""
    devices = compensation_devices(corner.netlist)
    print(f"model: compensation devices {devices}", file=sys.stderr)
    simulate(corner.folder, "blocks", blocks_deck(corner, devices))
    thermal = thermal_voltage(corner.temp)

    clamps = []
    for node, hold in zip(STAGES, ("vhold1", "vhold2")):
        volts, into, compensation = read_sweep(corner.folder / f"sweep_{node}.raw", hold,
                                               devices[node])
        # everything on the node but the compensation source counts as the diode
        diode = fit_diode(volts, compensation - into, thermal)
        clamps.append(Clamp(diode, volts, compensation))

    drive, inject1, inject2 = read_division(corner.folder / "division.raw")
    network = network_from_ac(AC_LEVELS, drive, inject1, inject2)
    return Shifter(clamps[0], clamps[1], network)


def report_blocks(shifter):
    figures = {}
    for index, (node, clamp) in enumerate(zip(STAGES, (shifter.stage1, shifter.stage2)), 1):
        diode = clamp.diode
        figures[f"d{index}_i0_pa"] = diode.saturation * 1e12
        figures[f"d{index}_n"] = diode.ideality
        figures[f"d{index}_leakage_na"] = diode.leakage(-0.3) * 1e9
        figures[f"ic{index}_na"] = clamp.compensation(-0.3) * 1e9
        figures[f"{node}_idle_model_mv"] = clamp.idle() * 1e3
    level = AC_LEVELS[len(AC_LEVELS) // 2]
    c1, c2, shunt1, shunt2 = shifter.network.at(level)
    division1, division2 = shifter.network.division(level)
    figures.update(c1_ff=c1 * 1e15, c2_ff=c2 * 1e15, shunt_v1_ff=shunt1 * 1e15,
                   shunt_sh_ff=shunt2 * 1e15, division_v1=division1, division_sh=division2)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def label(amplitude, instant):
    return f"{round(amplitude * 1e3)}mv_{instant * 1e6:g}us".replace(".", "p")


def read_transient(path, stop):
    plot = raw.read(path, "tran")
    time = plot.scale.real
    if len(time) < 2 or time[-1] < stop * (1 - 1e-9):
        raise ModelError(f"{path} ends at {time[-1]:.6g} s, before {stop:.6g} s")
    return plot


def summary(model, transistors):
    """Worst model error in percent and the smallest transistor shift, in mV."""
    transistors = np.asarray(transistors, dtype=float)
    if not transistors.size:
        raise ModelError("no shift was compared")
    return {"min_shift_mv": float(np.min(np.abs(transistors))) * 1e3,
            "shift_error_pct": shift.shift_error_pct(model, transistors)}


def compare(corner, shifter):
    """Transistor and model shifts of both stages at each amplitude and instant."""
    text, tags, stop = transient_deck(corner)
    simulate(corner.folder, "shifters", text)
    plot = read_transient(corner.folder / "shifters.raw", stop)
    time = plot.scale.real

    half = WINDOW_PERIODS / 2 / CARRIER
    print("model: the model's input is the carrier amplitude at rf from this transient, "
          "which is the stimulus at the port", file=sys.stderr)
    pairs = []
    for amplitude, tag in zip(AMPLITUDES, tags):
        rf = plot[f"v(rf{tag})"].real

        # model under the measured port envelope
        centres, envelope = carrier_envelope(time, rf, ONSET, time[-1])
        moments = np.concatenate(([ONSET], centres))
        levels = np.concatenate(([0.0], envelope))
        instants = [ONSET + instant for instant in INSTANTS]
        means = shifter.integrate(moments, levels, ONSET, instants)
        for instant, moment, model_means in zip(INSTANTS, instants, means):
            peak = np.interp(moment, centres, envelope)
            print(f"rf_{label(amplitude, instant)}_amplitude_mv = {peak * 1e3:.2f}")
            for index, node in enumerate(STAGES):
                measured = shift.clamp_node(time, rf, plot[f"v(xs{tag}.{node})"].real,
                                            moment - half, moment + half)
                model = -model_means[index]
                name = f"{node}_{label(amplitude, instant)}"
                print(f"{name}_model_mv = {model * 1e3:.2f}")
                print(f"{name}_transistor_mv = {measured.shift * 1e3:.2f}", flush=True)
                pairs.append((model, measured.shift))
    return np.array(pairs)


def environment():
    try:
        return Corner(name=os.environ.get("SIGNOFF_CORNER", "?"),
                      vdd=float(os.environ["SIGNOFF_VDD"]), temp=float(os.environ["SIGNOFF_TEMP"]),
                      header=pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                      netlist=pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                      folder=pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve())
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set") from None
    except ValueError as error:
        raise ModelError(f"a corner variable is not a number ({error})") from None


def bench():
    corner = environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    print(f"model: corner {corner.name}, {corner.vdd} V, {corner.temp} C", file=sys.stderr)
    shifter = blocks(corner)
    report_blocks(shifter)
    pairs = compare(corner, shifter)

    # A shift under 100 mV leaves shift_error_pct unprinted, so its row fails for want of a
    # value while model_min_shift still shows the small shift.
    print(f"min_shift_mv = {np.min(np.abs(pairs[:, 1])) * 1e3:.2f}", flush=True)
    try:
        figures = summary(pairs[:, 0], pairs[:, 1])
    except shift.ShiftError as error:
        print(f"model: no shift_error_pct, {error}", file=sys.stderr)
        return
    print(f"shift_error_pct = {figures['shift_error_pct']:.3f}")


def predict(shifter, amplitudes=AMPLITUDES, instants=INSTANTS, edge=EDGE):
    """Model shifts of v1 and sh under a carrier step of each amplitude at the port."""
    onset = 0.0
    shifts = {}
    for amplitude in amplitudes:
        moments = [onset, onset + edge, onset + max(instants)]
        levels = [0.0, amplitude, amplitude]
        means = shifter.integrate(moments, levels, onset, [onset + instant for instant in instants])
        for instant, model_means in zip(instants, means):
            for index, node in enumerate(STAGES):
                shifts[f"{node}_{label(amplitude, instant)}"] = -model_means[index]
    return shifts


def clamps():
    """The model alone, from the block simulations, under the carrier that the fixture sets."""
    corner = environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    print(f"model: corner {corner.name}, {corner.vdd} V, {corner.temp} C, model alone under "
          "a carrier step at the port", file=sys.stderr)
    shifter = blocks(corner)
    report_blocks(shifter)
    shifts = predict(shifter)
    for name, value in shifts.items():
        print(f"{name}_model_mv = {value * 1e3:.2f}")
    print(f"least_model_shift_mv = {min(shifts.values()) * 1e3:.2f}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lasdemod.model", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="block simulations and the comparison, under signoff")
    commands.add_parser("clamps", help="block simulations and the model alone, under signoff")
    args = parser.parse_args(argv)
    try:
        clamps() if args.command == "clamps" else bench()
    except (ModelError, shift.ShiftError, stress.StressError, raw.RawError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
