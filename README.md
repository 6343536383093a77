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
switched plates, the rectifier and rg). env and ref carry only PMOS gates and diffusions, cap_cmim
and rppd.

## Ports

| Port | Direction | Function |
|---|---|---|
| rf | in | antenna port, carrier centred on vss |
| range | in | static, 1 selects 5 Mb/s and 0 selects 1 Mb/s |
| trim3 .. trim0 | in | static slicer offset trim, offset binary, 1000 is no correction |
| out | out | chip stream, high while the carrier is high |
| vdd, vss | supply | 1.1 to 1.3 V; vss is also the substrate |

## Results

RESULTS_TABLE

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

PENDING_LIST
