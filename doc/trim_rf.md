# Trim through rf and out

A tester reaches only rf, range, trim3 .. trim0 and out. The trim that CI runs (lasdemod/trim.py,
trim bench of both configurations) drives the slicer's env and ref pins from tester sources
instead, so `make trim-rf` repeats the trim the way a tester would. It sets the trim code by the
same rule from a test carrier at the antenna port and from out alone, on three mismatch samples at
the typical corner, and it compares the code with the one that the pin trim picks for the same
sample. It is not part of `make check`.

## Running it

```
make trim-rf
```

The target draws the layouts and runs
`signoff sim signoff/lasdemod_trim_rf.toml trim --corner typical --samples 3 -j 3 --out build/trim-rf`,
which simulates the extracted level shifter and slicer with the schematic reference, bias and
buffer, as the chain configuration does. It then writes the results table below from the run
folders. A sample takes about 15 us of carrier at 20 ps, so plan on about an hour with three cores.

To run every block from its schematic, which needs no layout, use:

```
make trim-rf TRIM_RF_FLAGS=--schematic
```

The antenna fixture is tuned for the drawn port of 73 fF. When the netlist's shifter has no
parasitic capacitors, the deck sets the fixture's cport to the schematic port of 45 fF, because
the drawn-port tuning leaves the schematic tank off resonance and env near 0.5 V at full carrier.

signoff/lasdemod_trim_rf.toml includes the locked limits of the chain configuration, so its
trimmed_offset row judges each sample. The Makefile's signoff target skips this configuration.

Each sample prints these figures:

| Figure | Meaning |
|---|---|
| pin_code, pin_offset_mv, pin_raw_mv | code, trimmed offset and offset at code 1000 from the pin trim, 27 C and 1.2 V |
| rf_code, rf_offset_mv, rf_raw_mv | the same through rf, in the tester's units of y (below) |
| rf_hysteresis_mv | trip spacing through rf at the chosen code |
| offset_trimmed_mv | offset of the code chosen through rf, measured at the pins |
| same_code | 1 if both procedures chose the same code |
| carrier_us, probes | length of the transient through rf and number of probes |

## How the trim works through rf

The slicer compares env with ref. Write y for ref minus env. The slicer's output goes high when
y rises above its upper trip and low when y falls below its lower trip, and its offset is the mean
of the two trips, as in the pin trim. Through rf, you cannot hold ref while env steps. The
reference follows env through Rr Cr, so a plain step of the carrier gives a pulse of y that decays
within a few hundred nanoseconds, too short to probe a trip with.

The tester therefore holds y by its envelope. It steps env to the wanted y and then ramps the
carrier's depth so that env runs ahead of ref at exactly y. A first-order model of the chain gives
the envelope:

| Model constant | Value | Source |
|---|---|---|
| Rr Cr | 185 ns | fit of ref to env after a step of the carrier |
| env per unit of envelope, fast step | 188 mV | same fit |
| further env from the clamps' release, per unit of envelope | 389 mV | same fit |
| time constant of the release | 2.08 us | same fit |
| time constant of the clamps' attack back toward the release's level | 200 ns | a hold of y above zero in the same run |

The release term matters. A carrier below the amplitude that set the clamps lets the
compensation currents lift the clamp nodes, and env then drifts up by about 25 mV/us. A tester
that ignored it would read every offset about 4 mV low.

The sequence of one sample is as follows:

1. The carrier (400 mV at the port through the antenna fixture, fast range) starts at 100 ns and
   stays full until 2.1 us, as in chain_fast. It then steps to 0.85 of full and settles for
   0.6 us. Every later envelope stays between 0.5 and 1, so the clamps never attack again.
2. A probe resets the slicer with y 10 mV beyond the probe level on the other side, holds y at
   the probe level for 200 ns, and records whether out flipped. Each probe ends with the
   reference where it began, because a balancing segment cancels the area of y.
3. The transient halts after every probe (ngspice stop and resume), so the next level follows
   from what out did. Each trip is bracketed by doubling steps and then halved to 1 mV. The upper
   trip is the lowest level that flipped out high, the lower trip the highest level that flipped
   it low.
4. Code 1000 is measured first. The nominal slope (-2.5 mV per code) predicts the code nearest
   zero, which is measured next, and then its neighbours until two codes bracket zero. The code
   whose offset is nearest zero is chosen by the function that the pin trim uses
   (lasdemod.trim.best_code). A code change waits 1 us before the next probe.

The chosen code is then measured again at the pins, which gives offset_trimmed_mv.

The envelope is a PWL source, and it is written again with `alter` before every resume. ngspice
refuses an alter of more than 1000 words ("alter: too many args"), which is 498 points of a PWL.
Only the points from the halt on are therefore written, because the envelope behind the halt no
longer acts. The tester's model steps in 10 ns, and a point is dropped when it lies within 3e-5 of
the straight line through the points kept around it. In the model this moves y by about 0.01 mV,
and a probe then needs about 40 points. Any error that ngspice reports stops the sample.

## The same mismatch draw

A mismatch sample's header holds `.option seed=N` and the kit's mismatch libraries. Every device
draws its deviation when ngspice expands the netlist, in netlist order, so the draw that the slicer
gets depends on the whole deck. The pin trim's deck holds only the bias, slicer and buffer, and its
slicer draws differently from the slicer of the whole chain. With the slicer of commit 239aefe, on
the schematic at seed 1, XM1A took a threshold shift of -1.14 mV in the pin trim's deck and
+2.76 mV in a deck of the top level lasdemod.

Both procedures therefore run in one ngspice session on one deck (lasdemod/trim_rf.py). The deck
places the top level's blocks in the order of spice/lasdemod.spice, so every device takes the draw
that it has in the chain. Each slicer input has a link from the chain and a
tester path of 10 kohm and a 1 pF cable, as in the pin trim. `alter` switches them:

| Element | Pin trim | Through rf |
|---|---|---|
| Rlink_env, Rlink_ref (chain to slicer) | 1 Tohm | 1 mohm |
| Renv, Rref (tester sources) | 10 kohm | 1 Tohm |
| Rcable_env, Rcable_ref (cable to ground) | 1 mohm | 1 Tohm |

The pin trim runs first, by lasdemod.trim.procedure at 27 C and 1.2 V, where it picks its code.
It ends by repeating the run that measured its code, which must give the same trips, so the draw
held through every alter. The search through rf follows in the same session.

## Results

From `make trim-rf TRIM_RF_FLAGS=--schematic`, which runs `signoff sim signoff/lasdemod_trim_rf.toml
trim --corner typical --samples 3 --schematic -j 3 --out build/trim-rf` (schematic netlists, typical
corner, commit 9960e49). CPU minutes are each run's time from its start to its last log line,
all of which its single-threaded ngspice session spent computing.

| Sample | Code at the pins | Offset at the pins, mV | Code through rf | Offset through rf, mV | Offset of that code at the pins, mV | Raw offset, pins / rf, mV | Hysteresis through rf, mV | Probes | Carrier, us | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0111 | -0.50 | stopped | | | -2.25 / -1.00 | | 14 | 11.35 | 25 |
| 2 | 0111 | +0.25 | 0111 | -0.50 | +0.25 | -1.75 / -2.00 | 7.0 | 19 | 14.39 | 31 |
| 3 | 0101 | -0.75 | stopped | | | -7.75 / -7.00 | | 23 | 18.19 | 39 |

Samples 1 and 3 stopped through rf, sample 1 while it measured code 0111 and sample 3 while it
measured code 0011. The halt was written to ngspice with six digits, which after 10 us rounds the
time down by up to 5 ps, and ngspice halted between the rounded time and the end of the probe.
The procedure took this for a transient that had stopped short. The halt is now written with ten
digits and checked against the value written (commit 62b0574). Neither sample was run again.

Sample 2 chose the same code both ways. Through rf, sample 3 had measured code 0101 at -2.00 mV
and 0100 at -0.50 mV, so it was heading for code 0100 or lower where the pins chose 0101 (-0.75
mV at the pins). The cause is not settled. Two effects are as large as the 1.25 mV difference at
code 0101: the error of the held y (below), and the input level, because through rf env sat
between 238 and 286 mV while the pin trim holds it at 199 mV.

On the schematic chain, with the fixture at the schematic port, the model held y near the asked
levels. Averaged over each probe's dwell in rf.raw, y read between 2.3 mV below and 1.1 mV above
the asked level (0.6 to 0.7 mV below it on average), and each reset read within 5.5 mV of its
level. The carrier leaves a ripple of about 6 mV rms on y, which the slicer averages.

## Limits

The offsets through rf are in the tester's units of y. They depend on the model constants above,
which were fitted on one extracted chain at the typical corner, so a scale error of some percent
and a residual bias from the release model remain. On the schematic chain the held y read up to
2.3 mV from the asked level (Results), which is more than the 1 mV grid of the probes. The code choice depends only on where the
offset crosses zero, which the scale does not move.

The hysteresis through rf is larger than at the pins, because each probe jumps from its reset
level instead of approaching the trip in small steps.

The procedure holds only at the typical corner. The model constants change with the corner, and
the release constant also changes with the carrier amplitude.
