"""Clamp model of the level shifter"""

import argparse
import concurrent.futures
import csv
import os
import pathlib
import re
import resource
import subprocess
import sys
import time as clock
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq
from scipy.special import i0e
from scipy.stats import norm

from lasdemod import blocks as block_benches, manchester, raw, shift, stimulus, stress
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




# chain error and noise model

RISE = np.log(9)
BENCH_DEPTH = 0.5
BENCH_AMPLITUDES = (0.4, 0.6)
MODEL_CORNERS = ("typical", "slow", "fast")
FIRST_BIT = 3
PRBS_BITS = 127
MARGIN_ROW = 12e-3
AGREEMENT = 0.2
SAMPLES = 33
SWEEP_AMPLITUDES = np.round(np.arange(0.1, 0.6001, 0.01), 3)
SWEEP_DEPTHS = (0.2, 0.3, 0.5, 0.75, 1.0)
MODEL_FOLDER = ROOT / "build" / "model"
VALUES = ROOT / "build" / "signoff" / "lasdemod" / "spec" / "values.csv"


@dataclass
class Range:
    name: str
    bit: float
    pattern: str
    row: str
    bench: str


RANGES = (Range("fast", 200e-9, stimulus.FAST_PATTERN, "margin_fast", "chain_fast"),
          Range("slow", 1000e-9, stimulus.SLOW_PATTERN, "margin_slow", "chain_slow"))

# chain margin_mv from recorded extracted runs, used when no signoff values are at hand
RECORDED_MARGINS = {
    "fast": ({"typical": 28.1, "slow": 26.1, "fast": 22.8},
             "`bash .ci/run` on a clean clone of commit f7c01c1, extracted"),
    "slow": ({"typical": 33.8, "slow": 40.9, "fast": 21.4},
             "`signoff sim signoff/lasdemod.toml chain_slow --corner typical,slow,fast` "
             "on commit 4eaa195, extracted"),
}

# chain margin_mv on the schematic, and the slow chain at 200 mV, as further checks
SCHEMATIC_MARGINS = {
    "fast": {"typical": 29.0, "slow": 27.5, "fast": 21.8},
    "slow": {"typical": 27.2, "slow": 43.8, "fast": 17.9},
}
SCHEMATIC_SOURCE = ("`signoff run signoff/lasdemod.toml` on a clone of commit 4d475ec, "
                    "before the layouts entered the configuration")
LOW_CARRIER = 0.2
LOW_CARRIER_MARGINS = {"typical": 18.1, "slow": 18.5, "fast": 18.0}


def bench_figures(text, names, source):
    """The named `name = number` lines of a block bench's output, each present and finite."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S*)\s*$", line)
        if not match or match[1] not in names:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise ModelError(f"{source}: {match[1]} = {match[2]!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source} printed no {', '.join(missing)}")
    broken = [name for name in names if not np.isfinite(found[name])]
    if broken:
        raise ModelError(f"{source} printed {', '.join(broken)} as {found[broken[0]]}")
    return {name: found[name] for name in names}


# shifter and follower

SHIFTER_FIGURES = ("rf_amp", "sh_mean", "sh_amp", "env_high", "env_low", "attack_ns",
                   "release_ns")


@dataclass
class ShifterRun:
    """One shifter block run: carrier at rf and on sh, sh's held mean and env's chip levels."""

    amplitude: float
    carrier: float
    mean: float
    swing: float
    high: float
    low: float
    attack: float
    release: float

    @classmethod
    def parse(cls, amplitude, text, source):
        values = bench_figures(text, SHIFTER_FIGURES, source)
        if values["rf_amp"] <= 0 or values["sh_amp"] <= 0:
            raise ModelError(f"{source}: no carrier at rf or sh")
        if values["attack_ns"] <= 0 or values["release_ns"] <= 0:
            raise ModelError(f"{source}: env's attack or release is not positive")
        return cls(amplitude, values["rf_amp"], values["sh_mean"], values["sh_amp"],
                   values["env_high"], values["env_low"], values["attack_ns"] * 1e-9,
                   values["release_ns"] * 1e-9)

    def troughs(self):
        """Troughs of sh on the run's high and low chips (the bench's low chip is half)."""
        return self.mean - self.swing, self.mean - self.swing * (1 - BENCH_DEPTH)


@dataclass
class Follower:
    """env = intercept + gain x the trough of sh, a line through each run's two chip levels.

    The gain is about 1/n at 400 mV and falls where env nears its floor. Between the runs'
    carriers the gain and intercept are interpolated linearly, and beyond them they are held.
    """

    carriers: np.ndarray
    gains: np.ndarray
    intercepts: np.ndarray
    attack: float
    release: float

    @classmethod
    def from_runs(cls, runs):
        runs = sorted(runs, key=lambda run: run.carrier)
        gains, intercepts = [], []
        for run in runs:
            high, low = run.troughs()
            gain = (run.low - run.high) / (low - high)
            if not 0 < gain < 1.5:
                raise ModelError(f"env moves by {gain:.3g} times the trough of sh at "
                                 f"{run.carrier * 1e3:.0f} mV, not as a source follower")
            gains.append(gain)
            intercepts.append(run.high - gain * high)

        # the lowest carrier's run sets both time constants, because env floors at the highest
        return cls(np.array([run.carrier for run in runs]), np.array(gains),
                   np.array(intercepts), runs[0].attack / RISE, runs[0].release / RISE)

    def gain(self, carrier):
        return float(np.interp(carrier, self.carriers, self.gains))

    def level(self, trough, carrier):
        intercept = np.interp(carrier, self.carriers, self.intercepts)
        return intercept + self.gain(carrier) * np.asarray(trough, dtype=float)


@dataclass
class Clamps:
    """sh's held mean and carrier division against the high chips' amplitude at rf.

    The clamp top moves with the logarithm of the amplitude, as the diode law under a carrier
    gives, and the division is interpolated linearly and held beyond the runs.
    """

    amplitudes: np.ndarray
    tops: np.ndarray
    divisions: np.ndarray

    @classmethod
    def from_runs(cls, runs):
        carriers = np.array([run.carrier for run in runs])
        order = np.argsort(carriers)
        if np.any(np.diff(carriers[order]) <= 1e-3):
            raise ModelError("two shifter runs have the same carrier at rf")
        runs = [runs[index] for index in order]
        return cls(carriers[order], np.array([run.mean + run.swing for run in runs]),
                   np.array([run.swing / run.carrier for run in runs]))

    def top(self, amplitude):
        if len(self.amplitudes) == 1:
            return float(self.tops[0])
        logs = np.log(self.amplitudes)
        point = np.log(amplitude)
        if logs[0] <= point <= logs[-1]:
            return float(np.interp(point, logs, self.tops))
        end = 0 if point < logs[0] else -1
        other = 1 if end == 0 else -2
        slope = (self.tops[end] - self.tops[other]) / (logs[end] - logs[other])
        return float(self.tops[end] + slope * (point - logs[end]))

    def division(self, amplitude):
        return float(np.interp(amplitude, self.amplitudes, self.divisions))

    def held_mean(self, amplitude):
        return self.top(amplitude) - self.division(amplitude) * amplitude


# slicer

SLICER_FIGURES = ("offset_mv", "half_hysteresis_mv")
NOISE_FIGURES = ("noise_above_uv", "noise_below_uv", "ref_noise_uv", "gain_above", "gain_below")


@dataclass
class Slicer:
    """Trip centre (env - ref), half hysteresis and input-referred noise sigma (an estimate)."""

    offset: float
    half_hysteresis: float
    sigma: float
    reference_noise: float

    @classmethod
    def parse(cls, slicer_text, noise_text, source):
        trips = bench_figures(slicer_text, SLICER_FIGURES, f"slicer bench {source}")
        noise = bench_figures(noise_text, NOISE_FIGURES, f"slicer_noise bench {source}")
        if trips["half_hysteresis_mv"] < 0:
            raise ModelError(f"slicer bench {source}: negative hysteresis")

        # The rppd must show its thermal noise on Cr, or the estimate lacks the reference.
        if noise["ref_noise_uv"] < 10:
            raise ModelError(f"slicer_noise bench {source}: ref shows "
                             f"{noise['ref_noise_uv']:.3g} uV of noise, so Rr made none")
        if min(noise["gain_above"], noise["gain_below"]) < 1:
            raise ModelError(f"slicer_noise bench {source}: the pair's gain is below 1")
        # the noisier side of the trip point for every chip
        sigma = max(noise["noise_above_uv"], noise["noise_below_uv"]) * 1e-6
        return cls(trips["offset_mv"] * 1e-3, trips["half_hysteresis_mv"] * 1e-3, sigma,
                   noise["ref_noise_uv"] * 1e-6)

    def margins(self, distances, carrier):
        """Distance past the trip point toward the correct chip.

        The slicer trips high at env - ref = offset - h and low at offset + h, so a positive
        offset helps the high-carrier chips and costs the low ones. Every chip is taken to need
        a switch, which is the worse of the two trip points.
        """
        carrier = np.asarray(carrier)
        return (np.asarray(distances) + np.where(carrier == 1, self.offset, -self.offset)
                - self.half_hysteresis)

    def chip_errors(self, margins):
        """Q(margin / sigma) against Gaussian noise."""
        return norm.sf(np.asarray(margins) / self.sigma)


def bit_errors(chip_errors):
    """A bit is wrong when either of its two chips is."""
    pairs = np.asarray(chip_errors, dtype=float).reshape(-1, 2)
    return pairs[:, 0] + pairs[:, 1] - pairs[:, 0] * pairs[:, 1]


# reference line

@dataclass
class Reference:
    """ref as a weighted sum of first-order lags of env, the modes of the Rr Cr line."""

    taus: np.ndarray
    weights: np.ndarray

    @classmethod
    def lumped(cls, tau):
        if tau <= 0:
            raise ModelError("Rr Cr must be positive")
        return cls(np.array([float(tau)]), np.array([1.0]))

    @classmethod
    def line(cls, share, segments):
        """Modes of `segments` equal parts of Rr (1 ohm in all) whose own capacitance, share
        times Cr (1 F), is spread along the line, with Cr on ref. env drives the first part.
        """
        conductance = np.zeros((segments, segments))
        for node in range(segments):
            conductance[node, node] = 2 * segments if node < segments - 1 else segments
            if node:
                conductance[node, node - 1] = conductance[node - 1, node] = -segments
        capacitance = np.full(segments, share / segments)
        capacitance[-1] = share / (2 * segments) + 1
        drive = np.zeros(segments)
        drive[0] = segments

        # symmetric form, so the modes are real
        scale = 1 / np.sqrt(capacitance)
        rates, vectors = np.linalg.eigh(scale[:, None] * conductance * scale[None, :])
        inputs = vectors.T @ (scale * drive)
        weights = scale[-1] * vectors[-1] * inputs / rates
        return cls(1 / rates, weights)

    def step(self, time):
        """ref after env falls by 1 at time 0."""
        time = np.asarray(time, dtype=float)
        return np.sum(self.weights * np.exp(-time[..., None] / self.taus), axis=-1)

    def settling(self):
        """The 63 % time of a step."""
        return brentq(lambda time: self.step(time) - np.exp(-1), 0, 50 * self.taus.max())

    def scaled(self, factor):
        return Reference(self.taus * factor, self.weights)

    @classmethod
    def fit(cls, tau, residual, time, segments):
        """The line whose step reaches 63 % at tau and leaves residual of itself at time.

        A lumped Rr Cr with that tau leaves exp(-time / tau). The line's own capacitance
        speeds the tail, so a smaller residual sets how much of it there is.
        """
        if tau <= 0 or time <= 0:
            raise ModelError("Rr Cr and the residual's time must be positive")
        lumped = np.exp(-time / tau)
        if not 0 < residual < lumped:
            raise ModelError(f"a step residual of {residual:.4g} at {time * 1e9:.0f} ns does not "
                             f"fit a line with a 63 % time of {tau * 1e9:.0f} ns "
                             f"(a lumped RC leaves {lumped:.4g})")

        def shaped(share):
            line = cls.line(share, segments)
            return line.scaled(tau / line.settling())

        def excess(share):
            return float(shaped(share).step(time)) - residual

        low, high = 1e-3, 50.0
        if excess(low) < 0 or excess(high) > 0:
            raise ModelError(f"no line of {segments} parts leaves a residual of {residual:.4g} "
                             f"at {time * 1e9:.0f} ns with a 63 % time of {tau * 1e9:.0f} ns")
        share = brentq(excess, low, high, xtol=1e-4)
        return shaped(share), share


def reference_segments(netlist=ROOT / "spice" / "lasdemod_ref.spice"):
    """The number of parts that Rr is simulated as, from the reference's netlist."""
    count = sum(1 for line in pathlib.Path(netlist).read_text().lower().splitlines()
                if line.startswith("xrr"))
    if count < 1:
        raise ModelError(f"{netlist} holds no Rr segment (an instance named XRr)")
    return count


# follower and reference in time

def settle(env_offset, ref_offset, lag, tau, time):
    """Offsets of env and of a reference mode from a chip's level, time after the chip starts.

    env decays with lag and the mode follows env through tau. A lag of zero makes env jump
    to the level, and equal time constants take the limit t exp(-t / tau). tau and
    ref_offset may be columns, one row a mode.
    """
    time = np.asarray(time, dtype=float)
    tau = np.asarray(tau, dtype=float)
    fall = np.exp(-time / tau)
    if lag <= 0:
        return np.zeros_like(time), ref_offset * fall
    decay = np.exp(-time / lag)
    close = np.abs(lag - tau) < 1e-9 * tau
    weight = env_offset * lag / np.where(close, 1.0, lag - tau)
    apart = weight * decay + (ref_offset - weight) * fall
    limit = (ref_offset + env_offset * time / tau) * fall
    return env_offset * decay, np.where(close, limit, apart)


def trace(levels, chip, attack, release, reference, env, ref, samples=SAMPLES):
    """env and ref over the middle half of every chip, from their values at the first chip.

    env moves toward each chip's level, falling with the attack time constant and rising
    with the release, and ref is env through the reference's modes, all settled at ref.
    """
    if chip <= 0:
        raise ModelError("the chip time must be positive")
    if isinstance(reference, (int, float)):
        reference = Reference.lumped(reference)
    taus = reference.taus[:, None]
    inside = chip * np.linspace(0.25, 0.75, samples)
    modes = np.full((len(reference.taus), 1), float(ref))
    envs, refs = [], []
    for level in levels:
        lag = attack if level < env else release
        env_inside, modes_inside = settle(env - level, modes - level, lag, taus, inside)
        envs.append(level + env_inside)
        refs.append(level + reference.weights @ modes_inside)
        env_end, modes_end = settle(env - level, modes - level, lag, taus, np.array([chip]))
        env, modes = level + float(env_end[0]), level + modes_end
    return np.array(envs), np.array(refs)


def distances(carrier, envs, refs):
    """Smallest distance of env from ref toward the correct decision in every chip.

    A high-carrier chip pulls env below ref.
    """
    carrier = np.asarray(carrier)[:, None]
    return np.min(np.where(carrier == 1, refs - envs, envs - refs), axis=1)


# chain at one corner

@dataclass
class PatternResult:
    carrier: np.ndarray
    distances: np.ndarray
    margins: np.ndarray
    chip_errors: np.ndarray
    error_rate: float

    @property
    def worst_distance(self):
        return float(np.min(self.distances))

    @property
    def worst_margin(self):
        return float(np.min(self.margins))


@dataclass
class ChainModel:
    corner: str
    runs: list
    clamps: Clamps
    follower: Follower
    references: dict
    slicer: Slicer

    @classmethod
    def build(cls, corner, runs, references, slicer):
        if not runs:
            raise ModelError(f"no shifter run at {corner}")
        references = {name: Reference.lumped(value) if isinstance(value, (int, float)) else value
                      for name, value in references.items()}
        return cls(corner, runs, Clamps.from_runs(runs), Follower.from_runs(runs), references,
                   slicer)

    def delivered(self, amp):
        """The carrier at rf that the antenna fixture gives for a bench's amp parameter, in
        the proportion of the lowest shifter run."""
        base = min(self.runs, key=lambda run: run.carrier)
        return amp * base.carrier / base.amplitude

    def chip_levels(self, amplitude, depth):
        """env on high and low chips: sh's mean is held by the high chips, and its troughs
        move with the present chip's amplitude."""
        if not 0 < depth <= 1 or amplitude <= 0:
            raise ModelError(f"no chip levels at {amplitude} V and depth {depth}")
        mean = self.clamps.held_mean(amplitude)
        division = self.clamps.division(amplitude)
        high = self.follower.level(mean - division * amplitude, amplitude)
        low = self.follower.level(mean - division * amplitude * (1 - depth), amplitude)
        return float(high), float(low)

    def pattern(self, range_, amplitude, depth, bits, first_bit=FIRST_BIT):
        """Margins and error rate over a pattern after an unmodulated lead-in.

        The lead-in leaves env and ref settled at the high-chip level, and the clamps hold
        their lead-in shift through the data.
        """
        carrier = np.array(manchester.chips(manchester.parse_pattern(bits)))
        high, low = self.chip_levels(amplitude, depth)
        levels = np.where(carrier == 1, high, low)
        envs, refs = trace(levels, range_.bit / 2, self.follower.attack, self.follower.release,
                           self.references[range_.name], high, high)
        counted = slice(2 * (first_bit - 1), None)
        found = distances(carrier, envs, refs)[counted]
        margins = self.slicer.margins(found, carrier[counted])
        chip_errors = self.slicer.chip_errors(margins)
        return PatternResult(carrier[counted], found, margins, chip_errors,
                             float(np.mean(bit_errors(chip_errors))))


# block simulations for the chain model

# The fixture's shunt is tuned for the drawn port. The block benches simulate the schematic
# shifter, whose port is near 45 fF, so they retune the fixture to keep the carrier at amp.
SCHEMATIC_PORT = "45f"

# the reference bench's step on env and the times after it at which it prints the residual
REFERENCE_STEP = 0.6
REFERENCE_TIMES = {"fast": 597.5e-9, "slow": 2997.5e-9}
REFERENCE_FIGURES = ("fast_tau_ns", "slow_tau_ns", "fast_bit3_mv", "slow_bit3_mv")


def block_run(bench, corner, params, reuse=False):
    """One block bench's output, simulated now or read back from an earlier run's log."""
    tag = corner + "".join(f"_{name}{value}" for name, value in params.items())
    folder = MODEL_FOLDER / bench / tag
    if reuse:
        log = folder / "run.log"
        if not log.exists():
            raise ModelError(f"no earlier run of {bench} at {tag} to reuse ({log})")
        output = log.read_text()
        if "error" in output.lower().replace("errors =", ""):
            raise ModelError(f"the earlier run of {bench} at {tag} failed (see {log})")
        print(f"{bench} at {tag}: reused {log}", flush=True)
        return output, f"{bench} at {tag}"
    output, failed = block_benches.run(bench, corner, params, folder)
    if failed:
        raise ModelError(f"{bench} at {tag} failed in ngspice (see {folder / 'run.log'})")
    print(f"{bench} at {tag}: done", flush=True)
    return output, f"{bench} at {tag}"


def parallel(jobs, workers, reuse=False):
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(block_run, *job, reuse) for job in jobs]
        return [future.result() for future in futures]


def corner_parameters(corners, workers=2, reuse=False):
    """Shifter, reference and slicer block runs at each corner, then one model per corner."""
    # shifter in the fast range only, whose chip levels the slow range shares
    jobs = [("shifter", corner, {"amp": amplitude, "cport": SCHEMATIC_PORT})
            for corner in corners for amplitude in BENCH_AMPLITUDES]
    jobs += [("reference", corner, {"step": REFERENCE_STEP}) for corner in corners]
    results = iter(parallel(jobs, workers, reuse))

    runs = {corner: [ShifterRun.parse(amplitude, *next(results))
                     for amplitude in BENCH_AMPLITUDES] for corner in corners}
    segments = reference_segments()
    references = {}
    for corner in corners:
        text, source = next(results)
        values = bench_figures(text, REFERENCE_FIGURES, source)
        references[corner] = {}
        for name, time in REFERENCE_TIMES.items():
            line, share = Reference.fit(values[f"{name}_tau_ns"] * 1e-9,
                                        values[f"{name}_bit3_mv"] * 1e-3 / REFERENCE_STEP,
                                        time, segments)
            references[corner][name] = line
            print(f"{source}: {name} range, Rr Cr {values[f'{name}_tau_ns']:.0f} ns, the line's "
                  f"own capacitance {share:.2f} times Cr", flush=True)

    # slicer at the chain's env level, the middle of the lower carrier's chip levels
    levels = {corner: round((runs[corner][0].high + runs[corner][0].low) / 2, 4)
              for corner in corners}
    jobs = [(bench, corner, {"cm": levels[corner]})
            for corner in corners for bench in ("slicer", "slicer_noise")]
    results = iter(parallel(jobs, workers, reuse))
    models = {}
    for corner in corners:
        (slicer_text, source), (noise_text, _) = next(results), next(results)
        slicer = Slicer.parse(slicer_text, noise_text, source.replace("slicer at ", ""))
        models[corner] = ChainModel.build(corner, runs[corner], references[corner], slicer)
    return models, levels


# chain figures to compare with

def chain_margins(path=VALUES):
    """margin_mv of chain_fast and chain_slow per corner, and where they come from.

    A signoff run's values are used when present, the worst figure of each corner.
    """
    path = pathlib.Path(path)
    if not path.exists():
        return ({name: dict(values) for name, (values, _) in RECORDED_MARGINS.items()},
                {name: source for name, (_, source) in RECORDED_MARGINS.items()})
    rows = {"margin_fast": "fast", "margin_slow": "slow"}
    found = {"fast": {}, "slow": {}}
    netlists = {"fast": set(), "slow": set()}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ModelError(f"{path} has no row, where and value columns")
        for record in reader:
            if record["row"] not in rows:
                continue
            range_name = rows[record["row"]]
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ModelError(f"{path}: {record['row']} at {record['where']} is "
                                 f"{record['value']!r}, not a number") from None
            corner = record["where"]
            found[range_name][corner] = min(value, found[range_name].get(corner, np.inf))
            netlists[range_name].add(record.get("netlist") or "unknown netlist")
    for range_name, values in found.items():
        missing = [corner for corner in MODEL_CORNERS if corner not in values]
        if missing:
            raise ModelError(f"{path} holds no {range_name} margin at {', '.join(missing)}")
    sources = {name: f"build/signoff/lasdemod/spec/values.csv "
                     f"({', '.join(sorted(netlists[name]))})" for name in found}
    return found, sources


def agrees(model, chain):
    return abs(model - chain) <= AGREEMENT * abs(chain)


# sweep and records

def prbs():
    return stimulus.prbs7(stimulus.PRBS_SEED, PRBS_BITS)


def error_rates(model, range_, depths=SWEEP_DEPTHS, amplitudes=SWEEP_AMPLITUDES):
    bits = prbs()
    return np.array([[model.pattern(range_, amplitude, depth, bits).error_rate
                      for amplitude in amplitudes] for depth in depths])


def good_ranges(rates, amplitudes=SWEEP_AMPLITUDES, target=1e-9):
    """The spans of swept amplitude over which the error rate stays at or below target."""
    good = np.concatenate(([False], np.asarray(rates) <= target, [False]))
    edges = np.flatnonzero(np.diff(good.astype(int)))
    return [(float(amplitudes[start]), float(amplitudes[stop - 1]))
            for start, stop in zip(edges[0::2], edges[1::2])]


def run_label():
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD") or "unknown commit"
    changed = git("status", "--porcelain", "--", ".", ":!doc", ":!build")
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def plot_rates(path, range_, rates, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(rates), figsize=(11, 3.4), sharey=True)
    for axis, (corner, table) in zip(np.atleast_1d(axes), rates.items()):
        for depth, row in zip(SWEEP_DEPTHS, table):
            axis.semilogy(SWEEP_AMPLITUDES * 1e3, np.maximum(row, 1e-16),
                          label=f"{depth * 100:.0f} %")
        axis.set_title(corner)
        axis.set_xlabel("carrier amplitude at rf, mV")
        axis.set_ylim(1e-15, 1)
        axis.grid(True, which="major", alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("bit error rate")
    handles, labels = np.atleast_1d(axes)[0].get_legend_handles_labels()
    figure.legend(handles, labels, title="depth", fontsize=8, loc="center right")
    rate = "5 Mb/s" if range_.name == "fast" else "1 Mb/s"
    figure.suptitle(f"model: error rate, {range_.name} range ({rate}), 127-bit PRBS7, "
                    f"noise estimated from .noise\nmake model, {label}", fontsize=9)
    figure.tight_layout(rect=(0, 0, 0.9, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def rate_text(rate):
    return "below 1e-15" if rate < 1e-15 else f"{rate:.2g}"


def write_page(path, models, levels, comparison, sources, random, rates, label, simulated):
    corners = list(models)
    slash = " / ".join
    lines = [
        "# Error and noise model",
        "",
        "The chain model follows the carrier from the port to the slicer's decision, chip by "
        "chip. The clamps hold the shift that the high chips set, so the troughs of sh move "
        "with each chip's carrier. env tracks those troughs through the follower's measured "
        "transfer, with first-order attack and release, and ref is env filtered by Rr Cr. The "
        "reference is the line that Rr forms with its own capacitance and Cr, fitted to the "
        "reference bench's step, so it is a sum of first-order modes rather than one. The "
        "decision margin of a chip is env's distance from ref toward the correct decision, "
        "less the slicer's offset and half hysteresis. Its error probability is Q(margin / "
        "sigma), where sigma is the slicer's input-referred noise estimated from .noise. A bit "
        "is wrong when either of its chips is.",
        "",
        "Every parameter comes from a block bench at the corner, simulated on the schematic. "
        "The shifter bench runs at two carriers in the fast range, the reference bench gives "
        "the 63 % time and the step residual of ref in both ranges, the slicer bench gives the trip points at the chain's env level "
        "with trim code 1000, and the slicer_noise bench runs .noise on the slicer with its "
        "bias at that level. The model's own code is the last part of lasdemod/model.py.",
        "",
        "## Running it",
        "",
        "You run `make model`, which takes about 40 CPU minutes with two simulations at a "
        "time, writes this page and the curves, and leaves every block run under build/model. "
        "`make model MODEL_FLAGS=--reuse` reads those runs back instead of simulating again. "
        f"The figures on this page come from `make model` on {label}, and its block "
        f"simulations from `make model` on {simulated}. Every figure here is from the model "
        "unless a column says otherwise.",
        "",
        "## Parameters",
        "",
    ]
    rows = []
    pick = lambda function: slash(function(models[corner]) for corner in corners)
    rows.append(["carrier at rf in the shifter runs, mV",
                 pick(lambda m: "{:.0f} and {:.0f}".format(*(run.carrier * 1e3 for run in m.runs)))])
    rows.append(["carrier division onto sh", pick(lambda m: f"{m.clamps.divisions[0]:.3f}")])
    rows.append(["sh held mean at that carrier, mV",
                 pick(lambda m: f"{m.clamps.held_mean(m.delivered(0.4)) * 1e3:.0f}")])
    rows.append(["carrier at rf for a bench amp of 0.4, mV",
                 pick(lambda m: f"{m.delivered(0.4) * 1e3:.0f}")])
    rows.append(["env, high / low chip at that carrier and 50 %, V",
                 pick(lambda m: "{:.3f}, {:.3f}".format(*m.chip_levels(m.delivered(0.4), 0.5)))])
    rows.append(["follower gain, env over the trough of sh, at the two carriers",
                 pick(lambda m: "{:.2f} and {:.2f}".format(*m.follower.gains))])
    rows.append(["env attack / release time constant, ns",
                 pick(lambda m: f"{m.follower.attack * 1e9:.1f}, {m.follower.release * 1e9:.1f}")])
    rows.append(["Rr Cr (63 % time of ref), fast / slow range, ns",
                 pick(lambda m: "{:.0f}, {:.0f}".format(
                     *(m.references[name].settling() * 1e9 for name in ("fast", "slow"))))])
    rows.append(["slowest mode of ref and its weight, fast range, ns",
                 pick(lambda m: f"{m.references['fast'].taus.max() * 1e9:.0f}, "
                                f"{m.references['fast'].weights[np.argmax(m.references['fast'].taus)]:.2f}")])
    rows.append(["slicer level (cm), V", slash(f"{levels[corner]:.3f}" for corner in corners)])
    rows.append(["slicer offset, code 1000, mV", pick(lambda m: f"{m.slicer.offset * 1e3:.2f}")])
    rows.append(["slicer half hysteresis, mV", pick(lambda m: f"{m.slicer.half_hysteresis * 1e3:.2f}")])
    rows.append(["input-referred noise sigma (estimate from .noise), uV rms",
                 pick(lambda m: f"{m.slicer.sigma * 1e6:.0f}")])
    rows.append(["of which ref's own noise through Rr (estimate), uV rms",
                 pick(lambda m: f"{m.slicer.reference_noise * 1e6:.0f}")])
    lines += [table(["Parameter", slash(corners)], rows), ""]

    lines += [
        "## Margin against the chain",
        "",
        "The model runs each chain bench's own pattern after its unmodulated lead-in, at 50 % "
        "depth and at the carrier that the antenna fixture gives for the bench's amp (listed "
        "under Parameters for 400 mV), counted from bit 3. Its margin is env's distance from ref, as the "
        "chain's margin_mv is, so neither offset nor hysteresis enters this comparison. The "
        f"two agree when they differ by at most {AGREEMENT * 100:.0f} % of the chain's "
        "figure.",
        "",
    ]
    rows = []
    for name, amplitude, corner, model_mv, chain_mv, schematic_mv in comparison:
        rows.append([name, f"{amplitude * 1e3:.0f}", corner, f"{model_mv:.1f}", f"{chain_mv:.1f}",
                     "met" if agrees(model_mv, chain_mv) else "not met",
                     "" if schematic_mv is None else f"{schematic_mv:.1f}",
                     "" if schematic_mv is None else
                     ("met" if agrees(model_mv, schematic_mv) else "not met")])
    lines += [table(["Range", "Bench amp, mV", "Corner", "Model, mV", "Chain, mV", "Agreement",
                     "Chain on the schematic, mV", "Agreement"], rows), ""]
    lines += [f"The chain figures of the {name} range at 400 mV come from {source}."
              for name, source in sources.items()]
    lines += [f"The schematic column comes from {SCHEMATIC_SOURCE}, and the slow range at 200 mV "
              "from `signoff sim signoff/lasdemod.toml chain_slow --corner typical,slow,fast` with "
              "the stretch row's carrier on commit 4eaa195, extracted.", ""]

    missed = [(name, amplitude, corner) for name, amplitude, corner, model_mv, chain_mv, _
              in comparison if not agrees(model_mv, chain_mv)]
    lines += ["## Where the model and the transistors disagree", ""]
    if missed:
        lower = all(model_mv < chain_mv for _, _, _, model_mv, chain_mv, _ in comparison
                    if not agrees(model_mv, chain_mv))
        carriers = np.array([[run.carrier for run in model.runs] for model in models.values()])
        lines += [
            f"The model misses the chain's margin by more than {AGREEMENT * 100:.0f} % at "
            f"{len(missed)} of the {len(comparison)} points in the table (not met in the first "
            "Agreement column)"
            + (", and wherever it misses it gives less margin than the transistors. "
               if lower else ". ") +
            "Its reference is not the cause, because the modes of the line follow "
            "the reference cell in ngspice within 0.5 mV on a chip pattern "
            "(test_reference_modes_follow_the_reference_cell in tests/test_model_chain.py). "
            "The difference therefore lies in env, where the model departs from the chain in "
            "these ways:",
            "",
            "- Its chip levels come from the schematic shifter, while the chain figures come "
            "from the extracted one, whose port and clamp nodes carry more capacitance.",
            "- Both ranges use the chip levels of the fast-range shifter runs, while the slow "
            "range switches extra capacitance onto both clamps and holds each chip five times "
            "longer.",
            "- The follower's gain is interpolated between carriers of "
            f"{carriers[:, 0].min() * 1e3:.0f} to {carriers[:, 0].max() * 1e3:.0f} mV and "
            f"{carriers[:, -1].min() * 1e3:.0f} to {carriers[:, -1].max() * 1e3:.0f} mV, and "
            "it falls steeply toward env's floor, so between and beyond those carriers it is "
            "uncertain.",
            "- The clamps hold their lead-in shift, whereas the chain's clamps drift once the "
            "data halves their duty, and the carrier ripple on env is left out.",
            "",
        ]
    else:
        lines += ["The model agrees with the chain's margin in both ranges at every corner.", ""]

    lines += [
        "## Pseudo-random data",
        "",
        f"The worst margin over {PRBS_BITS} bits of PRBS7 (seed 1001011), counted from bit 3, "
        "at the 400 mV bench carrier and 50 %, shows how far ref wanders with long runs. The distance is env "
        "from ref, and the decision margin is that less offset and half hysteresis. The "
        f"reference is revised only where the distance falls below {MARGIN_ROW * 1e3:.0f} mV.",
        "",
    ]
    rows = []
    for (range_name, corner), result in random.items():
        rows.append([range_name, corner, f"{result.worst_distance * 1e3:.1f}",
                     f"{result.worst_margin * 1e3:.1f}", rate_text(result.error_rate),
                     "below" if result.worst_distance < MARGIN_ROW else "met"])
    lines += [table(["Range", "Corner", "Worst distance, mV", "Worst decision margin, mV",
                     "Error rate (noise estimate)", f"{MARGIN_ROW * 1e3:.0f} mV"], rows), ""]
    below = [f"{name} range at {corner}" for (name, corner), result in random.items()
             if result.worst_distance < MARGIN_ROW]
    if below:
        lines += [f"The 127-bit margin falls below {MARGIN_ROW * 1e3:.0f} mV in the "
                  f"{', '.join(below)}, so the reference needs revising there.", ""]
    else:
        lines += [f"The 127-bit margin stays at {MARGIN_ROW * 1e3:.0f} mV or more in both "
                  "ranges at every corner, so the reference stays as built.", ""]

    lines += [
        "## Error rate",
        "",
        "The error rate is the mean bit error probability over the 127-bit pattern, against "
        "Gaussian noise whose sigma is the estimate from .noise. The curves plot it against "
        "the carrier amplitude at rf for several depths (model).",
        "",
        "![model error rate, fast range](error_rate_fast.png)",
        "",
        "![model error rate, slow range](error_rate_slow.png)",
        "",
        "The table gives the spans of carrier amplitude over which the error rate stays at "
        "1e-9 or less (model, noise estimate), within the swept 100 to 600 mV.",
        "",
    ]
    rows = []
    for range_name, by_corner in rates.items():
        for corner, grid in by_corner.items():
            cells = []
            for row in grid:
                spans = good_ranges(row)
                cells.append(", ".join(f"{low * 1e3:.0f} to {high * 1e3:.0f}" for low, high in spans)
                             or "none")
            rows.append([range_name, corner] + cells)
    lines += [table(["Range", "Corner"] + [f"{depth * 100:.0f} %, mV" for depth in SWEEP_DEPTHS],
                    rows), ""]

    lines += [
        "## Assumptions",
        "",
        "- The clamps hold the shift of the lead-in through the data, with no droop or drift.",
        "- The follower's gain and intercept are interpolated between the two shifter runs and "
        "held beyond them, so the curves away from those carriers rest on extrapolation.",
        "- The slow range uses the fast range's chip levels and its own Rr Cr.",
        "- The slicer's offset, hysteresis and noise are taken at the 400 mV env level, with "
        "every chip needing a switch, and its delay is left out.",
        "- The noise is the slicer's and the reference's, estimated from .noise, and leaves out "
        "the follower.",
        "",
    ]
    pathlib.Path(path).write_text("\n".join(lines))


def sweep(corners=MODEL_CORNERS, workers=2, page=ROOT / "doc" / "model.md", reuse=False):
    label = run_label()
    record = MODEL_FOLDER / "simulated.txt"
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    models, levels = corner_parameters(corners, workers, reuse)
    if reuse:
        if not record.exists():
            raise ModelError(f"{record} is missing, so the reused runs cannot be named")
        simulated = record.read_text().strip()
    else:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        minutes = (used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime) / 60
        simulated = f"{label}, {minutes:.1f} CPU minutes"
        record.write_text(simulated + "\n")
    print(f"model: block simulations of {simulated}", flush=True)

    # comparison with the chain benches' own patterns
    chain, sources = chain_margins()
    comparison = []
    for range_ in RANGES:
        for corner in corners:
            result = models[corner].pattern(range_, models[corner].delivered(0.4), 0.5,
                                            range_.pattern)
            comparison.append((range_.name, 0.4, corner, result.worst_distance * 1e3,
                               chain[range_.name][corner], SCHEMATIC_MARGINS[range_.name][corner]))
    for corner in corners:
        result = models[corner].pattern(RANGES[1], models[corner].delivered(LOW_CARRIER), 0.5,
                                        RANGES[1].pattern)
        comparison.append(("slow", LOW_CARRIER, corner, result.worst_distance * 1e3,
                           LOW_CARRIER_MARGINS[corner], None))
    for name, amplitude, corner, model_mv, chain_mv, _ in comparison:
        print(f"{name} range, {amplitude * 1e3:.0f} mV, {corner}: model margin {model_mv:.1f} mV, "
              f"chain {chain_mv:.1f} mV", flush=True)

    # pseudo-random margins and error-rate sweeps
    random, rates = {}, {}
    for range_ in RANGES:
        rates[range_.name] = {}
        for corner in corners:
            result = models[corner].pattern(range_, models[corner].delivered(0.4), 0.5, prbs())
            random[(range_.name, corner)] = result
            print(f"PRBS7 {range_.name} {corner}: distance {result.worst_distance * 1e3:.1f} mV, "
                  f"decision margin {result.worst_margin * 1e3:.1f} mV, "
                  f"error rate {rate_text(result.error_rate)}", flush=True)
            rates[range_.name][corner] = error_rates(models[corner], range_)
        print(f"model: {range_.name} range swept", flush=True)

    for range_ in RANGES:
        plot_rates(ROOT / "doc" / f"error_rate_{range_.name}.png", range_, rates[range_.name],
                   label)
    write_page(page, models, levels, comparison, sources, random, rates, label, simulated)
    print(f"model: wrote {page} and the error-rate curves", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lasdemod.model", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="block simulations and the comparison, under signoff")
    commands.add_parser("clamps", help="block simulations and the model alone, under signoff")
    sweeping = commands.add_parser("sweep", help="chain error model at every corner (make model)")
    sweeping.add_argument("--corner", action="append", choices=MODEL_CORNERS,
                          help="a corner to run, every corner when not given")
    sweeping.add_argument("--reuse", action="store_true",
                          help="read the block runs under build/model back instead of simulating")
    args = parser.parse_args(argv)
    try:
        if args.command == "sweep":
            sweep(tuple(args.corner or MODEL_CORNERS), reuse=args.reuse)
        elif args.command == "clamps":
            clamps()
        else:
            bench()
    except (ModelError, shift.ShiftError, stress.StressError, raw.RawError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
