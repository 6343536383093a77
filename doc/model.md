# Error and noise model

The chain model follows the carrier from the port to the slicer's decision, chip by chip. The clamps hold the shift that the high chips set, so the troughs of sh move with each chip's carrier. env tracks those troughs through the follower's measured transfer, with first-order attack and release, and ref is env filtered by Rr Cr. The reference is the line that Rr forms with its own capacitance and Cr, fitted to the reference bench's step, so it is a sum of first-order modes rather than one. The decision margin of a chip is env's distance from ref toward the correct decision, less the slicer's offset and half hysteresis. Its error probability is Q(margin / sigma), where sigma is the slicer's input-referred noise estimated from .noise. A bit is wrong when either of its chips is.

Every parameter comes from a block bench at the corner, simulated on the schematic. The shifter bench runs at two carriers in the fast range, the reference bench gives the 63 % time and the step residual of ref in both ranges, the slicer bench gives the trip points at the chain's env level with trim code 1000, and the slicer_noise bench runs .noise on the slicer with its bias at that level. The model's own code is the last part of lasdemod/model.py.

## Running it

You run `make model`, which takes about 40 CPU minutes with two simulations at a time, writes this page and the curves, and leaves every block run under build/model. `make model MODEL_FLAGS=--reuse` reads those runs back instead of simulating again. The figures on this page come from `make model` on commit ed2a2ae, and its block simulations from `make model` on commit b08972e, 39.1 CPU minutes. Every figure here is from the model unless a column says otherwise.

## Parameters

| Parameter | typical / slow / fast |
|---|---|
| carrier at rf in the shifter runs, mV | 371 and 542 / 378 and 555 / 362 and 532 |
| carrier division onto sh | 0.909 / 0.915 / 0.901 |
| sh held mean at that carrier, mV | -178 / -112 / -237 |
| carrier at rf for a bench amp of 0.4, mV | 371 / 378 / 362 |
| env, high / low chip at that carrier and 50 %, V | 0.177, 0.267 / 0.244, 0.335 / 0.123, 0.198 |
| follower gain, env over the trough of sh, at the two carriers | 0.53 and 0.19 / 0.53 and 0.32 / 0.46 and 0.09 |
| env attack / release time constant, ns | 9.5, 11.0 / 10.8, 12.3 / 6.4, 9.9 |
| Rr Cr (63 % time of ref), fast / slow range, ns | 173, 848 / 198, 1010 / 151, 702 |
| slowest mode of ref and its weight, fast range, ns | 147, 1.20 / 169, 1.19 / 128, 1.20 |
| slicer level (cm), V | 0.222 / 0.289 / 0.160 |
| slicer offset, code 1000, mV | 3.21 / 1.67 / 5.44 |
| slicer half hysteresis, mV | 2.47 / 2.73 / 1.89 |
| input-referred noise sigma (estimate from .noise), uV rms | 399 / 335 / 800 |
| of which ref's own noise through Rr (estimate), uV rms | 220 / 201 / 243 |

## Margin against the chain

The model runs each chain bench's own pattern after its unmodulated lead-in, at 50 % depth and at the carrier that the antenna fixture gives for the bench's amp (listed under Parameters for 400 mV), counted from bit 3. Its margin is env's distance from ref, as the chain's margin_mv is, so neither offset nor hysteresis enters this comparison. The two agree when they differ by at most 20 % of the chain's figure.

| Range | Bench amp, mV | Corner | Model, mV | Chain, mV | Agreement | Chain on the schematic, mV | Agreement |
|---|---|---|---|---|---|---|---|
| fast | 400 | typical | 23.2 | 28.1 | met | 29.0 | not met |
| fast | 400 | slow | 26.7 | 26.1 | met | 27.5 | met |
| fast | 400 | fast | 16.1 | 22.8 | not met | 21.8 | not met |
| slow | 400 | typical | 21.4 | 33.8 | not met | 27.2 | not met |
| slow | 400 | slow | 24.6 | 40.9 | not met | 43.8 | not met |
| slow | 400 | fast | 14.9 | 21.4 | not met | 17.9 | met |
| slow | 200 | typical | 10.7 | 18.1 | not met |  |  |
| slow | 200 | slow | 12.3 | 18.5 | not met |  |  |
| slow | 200 | fast | 7.4 | 18.0 | not met |  |  |

The chain figures of the fast range at 400 mV come from `bash .ci/run` on a clean clone of commit f7c01c1, extracted.
The chain figures of the slow range at 400 mV come from `signoff sim signoff/lasdemod.toml chain_slow --corner typical,slow,fast` on commit 4eaa195, extracted.
The schematic column comes from `signoff run signoff/lasdemod.toml` on a clone of commit 4d475ec, before the layouts entered the configuration, and the slow range at 200 mV from `signoff sim signoff/lasdemod.toml chain_slow --corner typical,slow,fast` with the stretch row's carrier on commit 4eaa195, extracted.

## Where the model and the transistors disagree

The model misses the chain's margin by more than 20 % at 7 of the 9 points in the table (not met in the first Agreement column), and wherever it misses it gives less margin than the transistors. Its reference is not the cause, because the modes of the line follow the reference cell in ngspice within 0.5 mV on a chip pattern (test_reference_modes_follow_the_reference_cell in tests/test_model_chain.py). The difference therefore lies in env, where the model departs from the chain in these ways:

- Its chip levels come from the schematic shifter, while the chain figures come from the extracted one, whose port and clamp nodes carry more capacitance.
- Both ranges use the chip levels of the fast-range shifter runs, while the slow range switches extra capacitance onto both clamps and holds each chip five times longer.
- The follower's gain is interpolated between carriers of 362 to 378 mV and 532 to 555 mV, and it falls steeply toward env's floor, so between and beyond those carriers it is uncertain.
- The clamps hold their lead-in shift, whereas the chain's clamps drift once the data halves their duty, and the carrier ripple on env is left out.

## Pseudo-random data

The worst margin over 127 bits of PRBS7 (seed 1001011), counted from bit 3, at the 400 mV bench carrier and 50 %, shows how far ref wanders with long runs. The distance is env from ref, and the decision margin is that less offset and half hysteresis. The reference is revised only where the distance falls below 12 mV.

| Range | Corner | Worst distance, mV | Worst decision margin, mV | Error rate (noise estimate) | 12 mV |
|---|---|---|---|---|---|
| fast | typical | 22.9 | 18.0 | below 1e-15 | met |
| fast | slow | 26.2 | 22.8 | below 1e-15 | met |
| fast | fast | 15.9 | 9.9 | below 1e-15 | met |
| slow | typical | 20.9 | 15.3 | below 1e-15 | met |
| slow | slow | 24.4 | 20.2 | below 1e-15 | met |
| slow | fast | 14.4 | 7.3 | below 1e-15 | met |

The 127-bit margin stays at 12 mV or more in both ranges at every corner, so the reference stays as built.

## Error rate

The error rate is the mean bit error probability over the 127-bit pattern, against Gaussian noise whose sigma is the estimate from .noise. The curves plot it against the carrier amplitude at rf for several depths (model).

![model error rate, fast range](error_rate_fast.png)

![model error rate, slow range](error_rate_slow.png)

The table gives the spans of carrier amplitude over which the error rate stays at 1e-9 or less (model, noise estimate), within the swept 100 to 600 mV.

| Range | Corner | 20 %, mV | 30 %, mV | 50 %, mV | 75 %, mV | 100 %, mV |
|---|---|---|---|---|---|---|
| fast | typical | 310 to 450 | 210 to 530, 580 to 600 | 130 to 600 | 100 to 600 | 100 to 600 |
| fast | slow | 220 to 600 | 150 to 600 | 100 to 600 | 100 to 600 | 100 to 600 |
| fast | fast | none | none | 250 to 460 | 170 to 500 | 130 to 520 |
| slow | typical | 350 to 410 | 240 to 510 | 140 to 600 | 100 to 600 | 100 to 600 |
| slow | slow | 240 to 600 | 160 to 600 | 100 to 600 | 100 to 600 | 100 to 600 |
| slow | fast | none | none | 300 to 430 | 200 to 490 | 150 to 510 |

## Assumptions

- The clamps hold the shift of the lead-in through the data, with no droop or drift.
- The follower's gain and intercept are interpolated between the two shifter runs and held beyond them, so the curves away from those carriers rest on extrapolation.
- The slow range uses the fast range's chip levels and its own Rr Cr.
- The slicer's offset, hysteresis and noise are taken at the 400 mV env level, with every chip needing a switch, and its delay is left out.
- The noise is the slicer's and the reference's, estimated from .noise, and leaves out the follower.
