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
within a few hundred nanoseconds, which the present slicer cannot follow near its trips.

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

## The same mismatch draw

A mismatch sample's header holds `.option seed=N` and the kit's mismatch libraries. Every device
draws its deviation when ngspice expands the netlist, in netlist order, so the draw that the slicer
gets depends on the whole deck. The pin trim's deck holds only the bias, slicer and buffer, and its
slicer draws differently from the slicer of the whole chain. On the schematic at seed 1, XM1A of the
slicer takes a threshold shift of -1.14 mV in the pin trim's deck and +2.76 mV in a deck of the
top level lasdemod.

Both procedures therefore run in one ngspice session on one deck (lasdemod/trim_rf.py). The deck
places the top level's blocks in the order of spice/lasdemod.spice, so every device takes the draw
that it has in the chain (XM1A +2.76 mV again). Each slicer input has a link from the chain and a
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

No run has been recorded yet.

## Limits

The offsets through rf are in the tester's units of y. They depend on the model constants above,
which were fitted on one extracted chain at the typical corner, so a scale error of some percent
and a residual bias from the release model remain. The code choice depends only on where the
offset crosses zero, which the scale does not move.

The hysteresis through rf is larger than at the pins, because each probe jumps from its reset
level instead of approaching the trip in small steps.

The procedure holds only at the typical corner. The model constants change with the corner, and
the release constant also changes with the carrier amplitude.
