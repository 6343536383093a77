# lasdemod

lasdemod is the ASK downlink demodulator of a passive 2.4 GHz RFID sensor tag on IHP SG13G2. It
takes the carrier at the antenna port and delivers the Manchester chip stream at a CMOS output.
The supply is 1.1 to 1.3 V, the temperature 0 to 70 C, and every device is sg13_lv or a kit
passive. A static range pin selects 5 Mb/s or 1 Mb/s, and four static pins trim the slicer offset.

## How it works

```
            stage 1              stage 2             follower
 rf ──┬──C1──┬── v1 ──C2──┬── sh ─────────┤ Mf ├──── env ──┬─────────────┐
      │      D1  Ic1      D2  Ic2                  If      Rr (rppd)     │
      │      vss          vss                               └── ref ─ Cr  │
      └── range rectifier ── rg (range switches)                  │       │
                                              slicer, hysteresis, trim ── cmp ── buffer ── out
 range ─► shifter, reference       bias (beta multiplier) ─► vbp, vcp, vbn
```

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

In the slow range (range low) PMOS switches add clamp capacitance to both stages and to the
reference. Their gate line rg is pulled below ground by a small rectifier fed from rf, and held at
about +0.45 V by a weak pull-up in the fast range. Because range is static, rg may settle for
several microseconds after a change of range.

Only cap_cmim plates and PMOS devices touch the nodes that swing below ground (v1, sh, the
switched plates, the rectifier and rg), and every such PMOS has its n-well at vss or vdd except
the rectifier's two diodes, whose n-wells sit on the rectifier's ground return (finding 18 in
doc/design_review.rst). env and ref carry only PMOS gates and diffusions, cap_cmim and rppd.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf | in | antenna port, carrier centred on vss |
| range | in | static, 1 selects 5 Mb/s and 0 selects 1 Mb/s |
| trim3 .. trim0 | in | static slicer offset trim, offset binary, 1000 is no correction |
| out | out | chip stream, high while the carrier is high |
| vdd, vss | supply | 1.1 to 1.3 V; vss is also the substrate |

## Results

Every figure below is from the schematic (transistor netlists with junction areas and estimated
wire loads); nothing is drawn or extracted yet, and the model is not built. The row figures come
from `signoff run signoff/lasdemod.toml` on a clean clone through `.ci/run` (34 minutes on 8 cores),
whose verdict was SIGNOFF OPEN with model_shift as the only failing row.

| Row (the specification's limit) | typical | slow | fast | Status |
|---|---|---|---|---|
| demod_typical: errors, 5 Mb/s, 400 mV (0) | 0 | | | met |
| fast_errors: errors, 5 Mb/s (0) | 0 | 0 | 0 | met |
| slow_errors: errors, 1 Mb/s (0) | 0 | 0 | 0 | met |
| startup: first_bit_us (1.5 us at slow) | | 1.494 | | met, 6 ns to spare |
| trimmed_offset: mV, 30 samples (+-4) | -1.75 to +1.5 | | | met |
| supply_current: uA (2.0 at typical) | 1.868 | 1.206 | 3.040 | met |
| port_capacitance: cin_ff, AC and carrier (80) | 44.9, 42.8 | 46.7, 44.5 | 43.2, 41.1 | met |
| bias_startup: start_us, ramps of 0.1, 1 and 100 us (1.0) | 0.43, 0.51, 0 | 0.53, 0.51, 0 | 0.41, 0.59, 0 | met |
| bias_loop: loop_gain_db (-3) | -8.1 | -8.0 | -8.2 | met |
| model_shift: % (10) | | | | pending, no model yet |
| sensitivity_200mv (stretch): errors at 200 mV, 1 Mb/s | 0 | 3 | 0 | missed at slow, gates nothing |

Other figures of the same runs:

| Figure | typical | slow | fast |
|---|---|---|---|
| chain_fast margin_mv | 13.6 | 7.8 | 17.9 |
| chain_fast release_ns | 51.7 | 57.0 | 49.1 |
| chain_fast rf_peak_mv | 332 | 317 | 345 |
| chain_fast latency_ns | 79.0 | 87.4 | 55.8 |
| chain_slow margin_mv | 13.9 | 4.2 | 20.5 |
| startup bias_ready_us | | 0.54 | |
| bias iref_na (one unit) | 49.0 | 37.5 | 64.2 |

The AC figure of the port bench rests on an operating point that ngspice reached only through its
transient fallback, which signoff notes; the carrier figure does not depend on it.

The carrier at the port reaches 317 to 345 mV rather than 400 mV, because the clamps and the range
rectifier load the tuned antenna fixture. The rows are judged at that amplitude.

The trim bench's 30 samples at typical give an untrimmed offset (offset_raw_mv) of -4.5 mV mean and
8.4 mV sigma, against the 5 mV sigma that the plan budgets. The largest is -19 mV, which code 0010
corrects, so two codes are left at that end of the range. Every trimmed offset lies within
+-1.75 mV, and the hysteresis is 4.5 to 6.5 mV.

## Block benches

These come from `python3 -m lasdemod.blocks BENCH --corner CORNER` (schematic). The shifter,
reference and bias figures are from the netlists as committed; the slicer figures are from the
final slicer.

| Figure (plan's estimate) | typical | slow | fast |
|---|---|---|---|
| v1 top, V (0.12 to 0.18) | 0.206 | 0.266 | 0.130 |
| sh top, V (0.05 to 0.12) | 0.158 | 0.233 | 0.090 |
| v1 shift, mV (100 or more) | 158 | 95 | 233 |
| sh shift, mV (100 or more) | 187 | 110 | 253 |
| carrier on sh / rf | 0.896 | 0.903 | 0.889 |
| env, high chip / low chip, V (0.15 to 0.25 high) | 0.155 / 0.243 | 0.240 / 0.322 | 0.099 / 0.175 |
| sh droop over a two-chip run, mV (10) | 7.7 | 5.6 | 13.5 |
| D1 reverse current at 0.4 V, nA | 0.094 | 0.004 | 3.46 |
| rg in the fast range, V (0.5 to 0.8) | 0.484 | 0.439 | 0.434 |
| port capacitance from the shifter alone, fF (45) | 44.9 | 46.0 | 43.2 |
| reference residual at bit 3 / bit 5 after 0.6 V, fast range, mV | 18.8 / 2.0 | 28.6 / 3.7 | 15.6 / 5.2 |
| reference residual at bit 3 / bit 5, slow range, mV | 17.7 / 1.7 | 31.1 / 4.4 | 8.5 / 0.5 |
| Rr Cr, fast / slow range, ns (150 to 200 / 750 to 1000) | 172 / 848 | 196 / 1010 | 151 / 702 |
| slicer offset, mV, code 1000, no mismatch | 4.5 | 2.7 | 6.9 |
| slicer half hysteresis, mV (8 to 10) | 2.7 | 2.7 | 2.6 |
| slicer delay at 20 mV, rise / fall, ns (20) | 101 / 69 | 140 / 84 | 70 / 57 |
| slicer tail headroom, V (0.15 at 1.1 V) | 0.31 | 0.14 | 0.49 |
| slicer supply current, nA (500) | 534 | 351 | 879 |

With a 600 mV carrier (`python3 -m lasdemod.blocks shifter --corner CORNER --param amp=0.6`):

| Figure | typical | slow | fast |
|---|---|---|---|
| v1 shift / sh shift, mV | 316 / 358 | 277 / 306 | 385 / 419 |
| env, high chip / low chip, V | 0.034 / 0.077 | 0.036 / 0.102 | 0.034 / 0.057 |
| S1 average current, nA | 23 | 0.004 | 27 |

At 600 mV env runs into its floor near +0.03 V, where Mf has almost no drain-source voltage left,
so its chip swing shrinks to 23 to 65 mV. The chain has not been run at 600 mV.

The slicer's tail keeps only 0.14 V at the slow corner, just under the 0.15 V that the plan asks
for. The shifter
bench in the slow range (shifter_slow) gives rg = -0.21 V at typical 1.6 us after onset, against the
planned -0.4 V.

The plan's 150 mV chip swing on env is not reached (85 to 100 mV), because the follower's gain is
about 1/n with its n-well at vdd. The slicer's hysteresis was cut to 2.7 mV (half) so that single
100 ns chips are decided, and its delay is still well above the plan's 20 ns.


## Using the project

You need ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 with numpy, scipy,
matplotlib and pytest, and the sign-off tool `signoff`, which this project needs and does not
contain. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | runs the fast-range chain at the typical corner, prints its figures (errors, supply_ua, margin_mv, release_ns, rf_peak_mv, latency_ns) and writes doc/chain_typical.png |
| `make check` | runs the tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make blocks` | runs the block benches (shifter, reference, slicer) at the three corners |

The chain benches are long: 2.4 GHz at steps of 20 ps or less takes about 13 minutes of CPU for
chain_fast and twice that for chain_slow, so `make check` takes about an hour on 8 cores.

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one cell a file: lasdemod (top level), lasdemod_shifter, lasdemod_ref, lasdemod_slicer, lasdemod_bias, lasdemod_buf |
| benches/ | signoff benches (chain_fast, chain_slow, startup, port, bias), the antenna fixture, and block benches under benches/blocks/ |
| lasdemod/ | raw-file reader, Manchester error counter, clamp-shift extractor, chain figures, trim procedure, stimulus writer, plots |
| tests/ | pytest cases for the measurement code |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table, design failures, plots |

## Still pending

signoff/pending lists what is not met or not built, and `make check` prints it:

- the model_shift row, because the Python model and its bench are not built;
- the model, the layouts of the level shifter and slicer with their extracted runs, the planted
  faults and the datasheet;
- the block benches at the crossings of the ranges, and the check that halving the transient step
  moves every shift by less than 2 %;
- the slicer's input window at -0.25 V, and v1's shift at the slow corner (95 mV against 100 mV);
- env's floor with a 600 mV carrier, the leakage of the floating slow-range plates in the fast
  range, and a bench for the 1.5 V device-stress limit, which is checked by hand only.

The design review table in doc/design_review.rst gives the state of every finding, and
doc/failures.md the failures met while designing.
