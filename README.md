# lasdemod

lasdemod is the ASK downlink demodulator of a passive 2.4 GHz RFID sensor tag on IHP SG13G2. It
takes the carrier at the antenna port and delivers the Manchester chip stream at a CMOS output.
The supply is 1.1 to 1.3 V, the temperature 0 to 70 C, and every device is sg13_lv or a kit
passive. A static range pin selects 5 Mb/s or 1 Mb/s, and four static pins trim the slicer offset.

## Block diagram

```
            stage 1              stage 2             follower
 rf ──┬──C1──┬── v1 ──C2──┬── sh ─────────┤ Mf ├──── env ──┬──────────────────┐
      │      D1  Ic1      D2  Ic2                  If      Rr (rppd, 8 parts) │
      │      vss          vss                               └── ref ─ Cr, Cx  │
      └── range rectifier ── rg (clamp range switches)            │           │
                                              slicer, hysteresis, trim ── decision ── buffer ── out
 range ─► shifter, reference       bias (beta multiplier) ─► vbp, vcp, vbn
```

## Results

The level shifter and the slicer are drawn (layout/, pictures in doc/) and the chain
configuration simulates their extracted netlists. The reference, bias and buffer stay schematic.
The extracted column comes from `bash .ci/run` on a clean clone of commit 4eb34ff (CI=true, empty
HOME). The schematic column comes from `signoff sim signoff/lasdemod.toml BENCH --schematic --at
cport=45f` at each corner on the circuits of commit 66a01c9, before the bias's vbp line went to
four units and its vbn line was added, with the antenna fixture tuned for the schematic port (45
fF); it was not rerun after those changes, and rows left empty there were not rerun on the
schematic after the slicer changed. The bias rows' bench carries the drawn level shifter and
slicer as its load. The chain rows use trapezoidal integration at 20 ps.

| Row (limit) | Schematic, typical / slow / fast | Extracted, typical / slow / fast | Status |
|---|---|---|---|
| demod_typical and fast_errors: errors, 5 Mb/s (0) | 0 / 0 / 0 | 0 / 0 / 0 | met |
| slow_errors: errors, 1 Mb/s (0) | | 0 / 0 / 0 | met |
| startup: first_bit_us at slow (1.5) | 1.436 | 1.459 | met |
| trimmed_offset: mV, 30 samples (+-4) | -2.25 to +2.5 | -2.0 to +1.5 (chain and slicer configurations) | met |
| supply_current: uA at typical (2.0) | 1.465 | 1.788 | met |
| port_capacitance: fF (80) | | 73.3 / 74.5 / 72.1 | met |
| bias_startup: us (1.0) | | 0.864 / 0.739 / 0.832 | met |
| bias_loop: dB (-3) | | -8.10 / -7.97 / -7.87 | met |
| bias_restart: us (1.0) | | 0.741 / 0.892 / 0.887 | met |
| model_shift: model against transistors, % (10) | | 2.50 / 3.10 / 2.06 | met |
| model_min_shift: smallest compared transistor shift, mV (100) | | 170.4 / 105.0 / 247.1 | met |
| model_clamp_shift: smallest model shift, mV (100) | | 171.5 / 110.9 / 245.7 | met |
| margin_fast: mV (20) | 27.8 / 29.9 / 21.9 | 27.1 / 24.4 / 22.9 | met |
| margin_slow: mV (12) | | 33.8 / 41.0 / 19.6 | met |
| sensitivity_200mv: errors, 1 Mb/s, 200 mV (stretch, 0) | | 0 / 0 / 0 | met |
| constant_errors (0) and supply_constant uA (2.0) at typical | 0, 1.550 | 0, 1.929 | met |
| startup_settled: us at slow (1.5) | 1.035 | 1.059 | met |
| device_stress: V at fast (1.5) | | 1.322 | met |
| slicer_delay: ns at 20 mV, slow (40 schematic, 50 extracted) | 36.8 | 67.6 | missed extracted, pending |
| slicer_spread: ns, every corner (25 schematic, 30 extracted) | 55.0 / 56.6 / 54.6 | 104.1 / 106.2 / 105.4 | missed, pending |
| port_edge: ns at slow (3) | 3.59 | 7.85 | missed, pending |
| crossing_errors: errors, 5 Mb/s, ff with wcs passives, 1.3 V, 70 C, pattern 100001011100 (0) | | 0 | met |

The redesigned slicer decides every chip on the extracted core, with the shortest chip at out above
80 ns at every corner on the bench pattern (101100101110). It still misses its own delay, spread and
port-edge budgets once drawn, because a and b carry about 30 fF against 14 fF of devices, while cmp
is 4.8 fF in all (doc/capacitance.md, make capacitance). The bias, reference and buffer are
schematics.

chain_fast gives, on that pattern, min_chip_ns 92.9 / 91.8 / 91.5 ns on the schematic and 86.4 /
89.6 / 85.9 ns extracted, with a latency of 55.3 / 59.8 / 55.5 ns extracted. The slicer's delay at
20 mV comes from the slicer block bench on the schematic (commit 4eb34ff) and from the slicer bench
of signoff/lasdemod_slicer.toml extracted, in the same CI run. The port capacitance is the larger of
the AC figure at the idle operating point and the figure from the carrier's fundamental 0.2 us after
onset. The model rows are on the drawn shifter, with the bias and reference as schematics, and the
section Clamp model gives their figures.

crossing_errors comes from signoff/lasdemod_crossing.toml, whose only corner is that crossing. It
decodes every bit, with min_chip_ns 56.9 and a margin of 14.4 mV, against 85.9 to 89.6 ns at the
sign-off corners. With the bias before its vbn line (commit 679352f) the third bit was lost, with
min_chip_ns 44.9. The slicer's slow decision at low overdrive, which doc/failures.md gives as the
cause, is only partly mended: the narrower hysteresis source gave back 4.7 ns, and 21 % more fold
current, which gave 78.6 ns in an extracted scratch run, takes constant data over the 2 uA supply
limit.

The chain and crossing configurations end in SIGNOFF PASS, and the blocks in SIGNOFF PASS (shifter)
and SIGNOFF OPEN (slicer), in the clean-clone run of commit 4eb34ff. The shifter is DRC clean and
LVS matched (6386 um2), and the slicer is DRC clean and LVS matched (6020 um2), with all 30
extracted trim samples within +-4 mV and its planted layout fault caught. Both circuit faults are
caught in the chain configuration. On the drawn slicer the untrimmed offset is -1.19 mV mean and
4.50 mV sigma over the 30 samples, codes 0010 to 1100 serve them, and the trim reads 2.25 to 3.25 mV
of half hysteresis.

## How it works

A two-stage passive negative level shifter moves the carrier below ground. Each stage is a
cap_cmim coupling capacitor, a PMOS diode that clamps the node's tops to vss, and a
nanoampere cascoded compensation current from vdd (the current-compensated clamper of section 2.2
of "Design Techniques for Passive Wireless Microsystems", cascaded as in section 2.3.1). The
clamps are slow, so the shift set by the high chips holds through every Manchester run, and the
troughs of sh follow the amplitude chip by chip. A PMOS source follower (Mf, n-well at vdd) tracks
those troughs and brings the envelope back above ground at env. An rppd and cap_cmim RC averages
env into the slicing reference ref, and a continuous-time comparator with hysteresis decides each
chip. A higher carrier makes env lower, so out is high while the carrier is high. The output is
the IEEE 802.3 chip stream (a 1 rises at mid-bit).

Rr is drawn as one rppd line and simulated as eight segments, so its own capacitance is spread
along it and only the near part loads env at chip rate. That makes env's attack and release
nearly equal (23 and 25 ns at typical on the shifter block bench).

In the slow range (range low) PMOS switches on rg add clamp capacitance to both stages. rg is
pulled below ground by a small doubler fed from rf, whose diodes have their n-wells on range (at
vss in the slow range, at vdd in the fast range). In the fast range a weak pull-up holds rg near
+0.3 to +0.5 V, and a PMOS from the doubler's return node to rg closes the pump onto rg, so the
return node stays near rg. A small diode clamps the floating slow-range plate of stage 1 in the
fast range, so it cannot empty rg into v1. The extra reference capacitor Cx hangs on ref, and its
switch connects the far plate to vdd at ordinary logic levels, so rg serves only the clamp
switches. Because range is static, rg may settle for several microseconds after a change of
range.

The slicer is a folded cascode. A PMOS quad on env and ref folds into NMOS sinks on the static
line vbn, so the sinks' matched area loads no signal node, and NMOS cascodes with a PMOS mirror
give the gain at one small node, cmp. cmp drives only a minimum port inverter, whose output is
the slicer's pin decision, and the hold inverter. Two small gates between hold and cmp kick cmp
through the port threshold once it starts to move. A source of 0.35 by 8 um (about 9 nA), switched
fully by decision and hold into the branch that is winning, sets the hysteresis as a ratio of
matched sources, and the trim DAC's units come from the same vbp line. The buffer keeps only the
sharpening and output stages. The bias block's start-up feeder
turns itself off once the core runs. A small fixed current, compared with half a unit of the core,
turns the feeder on again whenever the core falls below about half of its running current. While
the feeder runs, vbp is tied to a switched replica of its own diode and sink, so the mirror line
settles with the core and the kick's undershoot is removed. The top level hangs about 260 um2 of
gate on vbp, so its line carries four units (200 nA). The slicer's fold sinks hang on a line of
their own, the pin vbn (one unit), which is tied to the core's node while the replica holds vbp,
so that the core's loop node stays light.

Only cap_cmim plates and PMOS devices touch the nodes that swing below ground (v1, sh, the
switched plates, the rectifier and rg), and every such PMOS has its n-well at vss or vdd (for the
rectifier's diodes, whichever range selects). env and ref carry only PMOS gates and diffusions,
cap_cmim and rppd.

## Clamp model

lasdemod/model.py describes each clamp by its diode law, I = I0 exp(V / (n Ut)) less the
reverse leakage, and by the compensation current that the bias delivers. The mean of v1 and of sh
is integrated in time from carrier onset. The charge balance of both nodes gives two equations
in their slopes, with C1 from rf, C2 between the nodes and a shunt capacitance on each. The
diode's mean current over a carrier cycle is I0 exp(V / (n Ut)) B0(a / (n Ut)), where B0 is the
modified Bessel function of order zero and a is the node's carrier amplitude.

The model bench (`signoff sim signoff/lasdemod.toml model --corner typical`) takes every parameter
from block simulations at the corner. DC sweeps of v1 and sh in the drawn shifter with its bias
give I0, n, the leakage and Ic1 and Ic2, and AC analyses at 2.4 GHz give the capacitances and the
carrier's division into each stage. One transient of two drawn shifters (400 and 600 mV, one bias
for both, env loaded by the reference and a 10 fF slicer gate) then gives the transistor shifts
1.5 and 2.5 us after onset. The model runs under the carrier amplitude measured at rf in that
transient, which is the stimulus at the port. The bench takes about 7 CPU minutes a corner, most
of it in the transient. The table comes from the model bench in the clean-clone run of commit
c7a0ec8 (model against the extracted shifter).

| Figure, v1 / sh, mV | typical | slow | fast |
|---|---|---|---|
| 400 mV, 1.5 us, model / transistors | 172.5 / 170.4, 190.0 / 193.5 | 107.4 / 105.0, 128.9 / 132.4 | 248.8 / 247.0, 257.5 / 260.9 |
| 400 mV, 2.5 us, model / transistors | 181.9 / 179.9, 187.3 / 190.3 | 116.9 / 114.9, 129.4 / 132.7 | 257.1 / 255.0, 249.3 / 251.3 |
| 600 mV, 1.5 us, model / transistors | 348.8 / 344.8, 365.9 / 375.3 | 289.8 / 284.6, 311.5 / 321.4 | 421.7 / 418.3, 427.8 / 436.8 |
| 600 mV, 2.5 us, model / transistors | 358.3 / 354.9, 361.6 / 370.2 | 299.6 / 294.1, 311.0 / 319.6 | 429.8 / 426.2, 416.3 / 423.0 |

## Chain model

The last part of lasdemod/model.py carries the chain from the clamps to the decision. The clamps
hold the shift that the high chips set, env follows the troughs of sh through the follower's
measured transfer, ref is env through the Rr Cr line, and each chip's margin against the
slicer's offset, half hysteresis and noise estimate (from .noise) gives its error probability.
`make model` takes every parameter from block benches at the three corners, compares the model's
margin with chain_fast's and chain_slow's margin_mv, finds the worst margin over 127 bits of
PRBS7, and sweeps the error rate against amplitude and depth. doc/model.md gives the results and
says where the model and the transistors disagree, and doc/error_rate_fast.png and
doc/error_rate_slow.png plot the curves.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf | in | antenna port, carrier centred on vss |
| range | in | static, 1 selects 5 Mb/s and 0 selects 1 Mb/s |
| trim3 .. trim0 | in | static slicer offset trim, offset binary, 1000 is no correction |
| out | out | chip stream, high while the carrier is high |
| vdd, vss | supply | 1.1 to 1.3 V; vss is also the substrate |

## Block benches

These come from `python3 -m lasdemod.blocks BENCH --corner CORNER` on the schematic. The shifter
figures were taken on the level shifter and reference of this revision before the blocks were merged
(commit e81e4dd, with the first-cut bias). The slicer figures were taken on the schematic of commit
4eb34ff (`python3 -m lasdemod.blocks slicer`), with each delay started 20 mV past the other trip
point. At typical its 70 mV run stopped at decision's rising edge on ngspice's "timestep too small",
and the same run alone, with the same trip points, gave 22.4 ns, from which the spread at typical is
taken. On the extracted slicer (slicer bench of signoff/lasdemod_slicer.toml, clean-clone run of
commit 4eb34ff) the delay at 20 mV is 63.5, 67.6 and 63.9 ns, the spread 104.1, 106.2 and 105.4 ns
and the port edge 5.26, 7.85 and 6.66 ns at typical, slow and fast.

| Figure (plan's estimate) | typical | slow | fast |
|---|---|---|---|
| v1 / sh shift, mV (100 or more) | 167 / 191 | 102 / 114 | 244 / 258 |
| env, high / low chip, V | 0.157 / 0.250 | 0.239 / 0.332 | 0.103 / 0.175 |
| env chip swing, mV (150) | 93 | 93 | 72 |
| env release / attack, ns (40 / 10) | 25.4 / 23.4 | 28.3 / 27.5 | 22.5 / 12.9 |
| rg in the fast range, V | 0.49 | 0.30 | 0.37 |
| S1 average current, fast range, nA | 0.00005 | 0.0015 | 0.006 |
| rg 1.6 us after onset, slow range, V (-0.4) | -0.22 | -0.04 | -0.40 |
| port capacitance of the shifter alone, fF (45) | 44.3 | 46.1 | 42.6 |
| Rr Cr, fast / slow range, ns | 173 / 848 | 198 / 1010 | 151 / 702 |
| slicer delay at 20 mV, rise / fall, ns (40 at slow) | 33.9 / 34.3 | 36.8 / 35.8 | 32.8 / 34.3 |
| slicer delay spread, ns (25) | 55.0 | 56.6 | 54.6 |
| slicer port edge, ns (3 at slow) | 2.47 | 3.59 | 3.01 |
| slicer half hysteresis, code 1000 / 0000 / 1111, mV (2 to 6) | 3.18 / 3.24 / 3.28 | 2.44 / 2.54 / 2.52 | 4.11 / 4.28 / 4.43 |
| slicer offset, code 1000, no mismatch, mV | 1.62 | 1.21 | 2.01 |
| slicer tail headroom, inputs at -0.25 / +0.6 V, V | 0.032 / 0.280 | 0.113 / 0.119 | 0.004 / 0.456 |
| slicer current, nA (700 at typical) | 641 | 503 | 878 |
| port stage and buffer on toggling data, nA (100) | 324 | 167 | 892 |

With a 600 mV carrier (`--param amp=0.6`) the shifts are 280 / 304 mV at the slow corner and
411 / 429 mV at the fast corner, and S1 carries 0.71 and 0.029 nA. env runs into its floor near
+0.05 V, where Mf has almost no drain-source voltage left, so its chip swing falls to 14 mV at
the fast corner. Keeping Mf in saturation there and env within the slicer's window at the slow
corner conflict by about 0.27 V with any follower size, so a port limiter is the next step.

The shifter_stress block bench (fast corner, 600 mV, carrier on, off and on again) gives a worst
gate, drain or source pair of 1.30 V in the fast range and 1.32 V in the slow range.

The slicer's delay at 20 mV meets its 40 ns at every corner on the schematic, but its delay
spread does not, because cmp leaves its rail on the input current alone, so that part of the
delay grows as 1/overdrive. With both inputs at -0.25 V the input pair leaves saturation at the
fast corner (26.9 mV of offset there), while the slow corner holds at both ends of the window.

## Using the project

You need ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Python 3.11, and the sign-off tool
`signoff`, which this project needs and does not contain. Only a `signoff run` whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
signoff/pending. Two commands get you started on a fresh clone:

```
make sim      # installs numpy, scipy, matplotlib and pytest, draws the layouts, runs chain_fast at typical
make check    # the test command: .ci/run calls it after installing the same packages
```

make sim prints the chain's figures and writes doc/chain_typical.png. It ends with signoff's
status, so a missed row (see signoff/pending) makes it return an error after the plot is written.

| Command | What it does |
|---|---|
| `make sim` | runs the fast-range chain at the typical corner, prints its figures and writes doc/chain_typical.png |
| `make check` | runs the tests, draws the layouts, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make layout` | writes the GDS of the level shifter and slicer under build/gds from their scripts |
| `make curves` | runs the slicer block bench at typical and writes the datasheet's slicer transfer and trim offset plots (the offsets from the last make check) |
| `make blocks` | runs the block benches at the three corners |
| `make settle` | compares the idle operating point with a 40 us transient at the slow corner, in both ranges |
| `make model` | runs the shifter, reference and slicer block benches at every corner, then the chain's error and noise model, and writes doc/model.md and its error-rate curves |
| `make range` | runs the chain at 600 mV at every corner in both ranges, with pseudo-random data at the slow corner, and chain_fast at the slow and fast corners with trim codes 0111 and 1001, and writes doc/range.md (`--runs` picks some of them) |
| `make capacitance` | extracts the drawn blocks and writes each net's extracted capacitance beside its schematic device capacitance to doc/capacitance.md |
| `make step` | runs chain_fast at typical with 20 and 10 ps steps and writes doc/step.md |
| `make crossings` | runs the block benches at the crossings of the ranges and writes doc/crossings.md |
| `make trim-rf` | trims three mismatch samples at typical through rf and out, beside the pin trim of the same draw, and writes doc/trim_rf.md (outside CI; `TRIM_RF_FLAGS=--schematic` runs the schematic netlists) |

The error counter finds one common latency, then requires both chips of every counted bit to
hold below 0.3 or above 0.7 of vdd through the middle half of the chip, as a decoder that samples
every chip needs. min_chip_ns is the shortest time between two edges of out over the counted bits.

## CI time

The table gives each bench's time in the clean-clone run of commit d9d424b (`bash .ci/run`, CI=true,
empty HOME, nothing else running), from `python3 -m lasdemod.cputime` on its four signoff folders.
A run's time is the wall time from its command file to the last write of its log, which stands
for its CPU time because every simulation runs on one thread with a core of its own. The whole run
took 247 CPU minutes (user plus system, `/usr/bin/time -v`) and 51 minutes on 8 cores, with 247
tests passed.

| Configuration | Bench or step | Runs | CPU minutes |
|---|---|---|---|
| lasdemod | chain_slow | 6 | 105.4 |
| lasdemod | chain_fast | 3 | 32.5 |
| lasdemod | stress | 1 | 16.0 |
| lasdemod | fault startup_feeder_off | 6 | 14.5 |
| lasdemod | model | 3 | 13.9 |
| lasdemod | chain_constant | 1 | 11.4 |
| lasdemod | bias | 3 | 9.0 |
| lasdemod | startup | 1 | 9.0 |
| lasdemod | startup_settled | 1 | 7.9 |
| lasdemod | trim | 30 | 5.4 |
| lasdemod | port | 3 | 2.0 |
| lasdemod | fault sources_short_channel | 5 | 0.4 |
| lasdemod | model_clamps | 3 | 0.3 |
| lasdemod | cells | 2 | 0.0 |
| lasdemod_crossing | chain_fast | 1 | 9.1 |
| lasdemod_crossing | cells | 2 | 0.0 |
| lasdemod_shifter | port | 3 | 1.5 |
| lasdemod_shifter | drc | 1 | 0.2 |
| lasdemod_shifter | cells | 2 | 0.0 |
| lasdemod_slicer | slicer | 3 | 6.9 |
| lasdemod_slicer | trim | 30 | 4.4 |
| lasdemod_slicer | drc | 1 | 0.2 |
| lasdemod_slicer | fault quad_drains_crossed | 2 | 0.1 |
| lasdemod_slicer | cells | 2 | 0.0 |
| all | | | 250.0 |

That is over the 180 CPU minutes that a 2-core CI machine needs, and ci_cpu stays open. The chain
runs took 158 minutes, 149 without the crossing's. The same decks took 155 minutes in the
clean-clone run of commit acc019a, 259 in that of commit c7a0ec8 and 132 in that of commit
1a5c918, on the machines of those runs, so the figure moves with the machine. Their step, pattern
and lead-in stay as they are. The bias bench carries the top level as its load since commit
7e4ce68: with its fault it took 23.5 minutes here, against 20.3 in the run of commit acc019a. The
other benches were cut to what their figures need: the port bench closes its carrier window 0.2 us
after onset, the trim measures windows around predicted trip points, and the model's fault reruns
only the model's own bench.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one cell a file: lasdemod (top level), lasdemod_shifter, lasdemod_ref, lasdemod_slicer, lasdemod_bias, lasdemod_buf |
| benches/ | signoff benches (chain_fast, chain_slow, chain_constant, startup, startup_settled, port, bias, and the pseudo-random chain decks), the antenna fixture, and block benches under benches/blocks/ |
| lasdemod/ | raw-file reader, Manchester error counter, clamp-shift extractor, chain figures, trim procedure, device-stress measurement, stimulus writer, block and recorded-run runners, plots |
| tests/ | pytest cases for the measurement code |
| signoff/ | the configurations (the chain, the two drawn blocks, the crossing of ff transistors with wcs passives, and the trim through rf), the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, recorded runs, plots |

## Still pending

signoff/pending lists what is not met or not built, and `make check` prints it. The chain rows
that the drawn slicer misses are open, and the chain part of the model misses the chain's margin
by more than 20 % at several points (doc/model.md). make check took 247 CPU minutes in the
clean-clone run of commit d9d424b, over the 180 that a 2-core CI machine needs (section CI time).
make range (doc/range.md), make step (doc/step.md) and make crossings (doc/crossings.md) have been run
on the schematic, and their misses are listed. The design review table in doc/design_review.rst
gives the state of every finding, and doc/failures.md the failures met while designing.
doc/datasheet.md gives the block's pins, operating conditions and characteristics.
