# lasdemod datasheet

lasdemod is an ASK downlink demodulator for a passive 2.4 GHz RFID sensor tag on IHP SG13G2. You
connect the antenna port rf to the tag's antenna, and out gives the Manchester chip stream at CMOS
levels, high while the carrier is high. A two-stage passive negative level shifter moves the
carrier below ground, a PMOS follower returns its troughs above ground as the envelope, and a
continuous-time slicer with hysteresis compares the envelope with its own average. Every device is
sg13_lv or a kit passive, so the block needs no thick-oxide devices and no bias from outside.

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf | in | antenna port, carrier centred on vss |
| range | in | static data rate select, 1 for 5 Mb/s, 0 for 1 Mb/s |
| trim3 .. trim0 | in | static slicer offset trim, offset binary, 1000 gives no correction |
| out | out | chip stream, IEEE 802.3 convention (a 1 rises at mid-bit) |
| vdd | supply | 1.1 to 1.3 V |
| vss | supply | ground and substrate |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.1 | 1.2 | 1.3 | V |
| Temperature | 0 | 27 | 70 | C |
| Carrier frequency | | 2.4 | | GHz |
| Carrier amplitude at rf, peak | | 0.4 | | V |
| Modulation depth | | 50 | | % |
| Data rate, range = 1 | | 5 | | Mb/s |
| Data rate, range = 0 | | 1 | | Mb/s |

The range and trim pins must be static while you receive. After a change of range, rg needs
several microseconds to settle before the first bit counts.

## Characteristics

Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.1 V, 0 C, worst-case passives) and fast (ff, 1.3
V, 70 C, best-case passives). The extracted figures, with the level shifter and the slicer on their
drawn layouts, come from `bash .ci/run` on a clean clone of commit 4eb34ff. The schematic figures
come from `signoff sim signoff/lasdemod.toml BENCH --schematic --at cport=45f` on the circuits of
commit 66a01c9, before the bias's vbp line went to four units and its vbn line was added, with the
antenna fixture tuned for the schematic port; they were not rerun after that. chain_slow, the port
and stress benches were not rerun on the schematic after the slicer changed, and the bias bench
carries the drawn blocks as its load, so those cells are empty. Bit errors are counted from the
third bit of the bench patterns (101100101110 at 5 Mb/s, 01101 at 1 Mb/s), after 2 us of unmodulated
carrier, and a chip that does not hold below 0.3 or above 0.7 of vdd through its middle half counts
as an error.

| Parameter | Condition | Schematic, typ / slow / fast | Extracted, typ / slow / fast | Limit | Unit |
|---|---|---|---|---|---|
| Bit errors, 5 Mb/s | 400 mV, 50 %, 12 bits | 0 / 0 / 0 | 0 / 0 / 0 | 0 | bits |
| Bit errors, 1 Mb/s | 400 mV, 50 %, 5 bits | | 0 / 0 / 0 | 0 | bits |
| Bit errors, 1 Mb/s | 200 mV, 50 %, 5 bits | | 0 / 0 / 0 | stretch | bits |
| Decision margin, 5 Mb/s | middle half of each chip | 27.8 / 29.9 / 21.9 | 27.1 / 24.4 / 22.9 | 20 min | mV |
| Decision margin, 1 Mb/s | middle half of each chip | | 33.8 / 41.0 / 19.6 | 12 min | mV |
| Shortest chip at out, 5 Mb/s | bench pattern | 92.9 / 91.8 / 91.5 | 86.4 / 89.6 / 85.9 | 80 min | ns |
| Slicer delay at 20 mV, slower edge | slicer bench | 34.3 / 36.8 / 34.3 | 63.5 / 67.6 / 63.9 | 40 / 50 max at slow | ns |
| First correct bit after carrier onset | supply ramp, slow corner | 1.436 | 1.459 | 1.5 max | us |
| First correct bit after carrier onset | settled supply, slow corner | 1.035 | 1.059 | 1.5 max | us |
| Supply current | bench pattern, typical | 1.465 | 1.788 | 2.0 max | uA |
| Supply current | constant data, typical | 1.550 | 1.929 | 2.0 max | uA |
| Antenna-port capacitance | 2.4 GHz, 5 Mb/s range | | 73.3 / 74.5 / 72.1 | 80 max | fF |
| Slicer offset after trim | 30 mismatch samples | -2.25 to +2.5 | -2.0 to +1.5 (chain and slicer configurations) | +-4 | mV |
| Clamp shift, model against transistors | 400 and 600 mV, 1.5 and 2.5 us | | 2.50 / 3.10 / 2.06 | 10 max | % |
| Largest device terminal voltage | 600 mV carrier, fast corner | | 1.322 | 1.5 max | V |
| Bias start-up, within 10 % | supply ramps of 0.1, 1 and 100 us, top level as load | | 0.864 / 0.739 / 0.832 | 1.0 max | us |
| Bias restart from a forced zero | steady supply, top level as load | | 0.741 / 0.892 / 0.887 | 1.0 max | us |

The slicer's delay on the schematic comes from the slicer block bench (commit 4eb34ff), and the
schematic trim from the trim bench's 30 schematic samples on commit 59dc7d9, before the hysteresis
source was narrowed. The drawn slicer keeps every chain row, but its delay at 20 mV (67.6 ns at the
slow corner) and its delay spread (104 to 106 ns) are over their budgets, because a and b carry
about 30 fF drawn. With the fast range's quarter-chip decision that spread is what the 20 mV margin
row covers. signoff/pending lists this and every other open row.

## Trimming the slicer

You choose the trim code once, at 27 C and 1.2 V, from the slicer's two trip points. Hold env, step ref
in 0.5 mV steps of 200 ns and watch decision. Measure code 1000 first, then codes 0100 and 1100 for the
direction and size of a code step, predict the code of zero offset and measure it and its
neighbour across zero. Take the one with the smaller offset. Approach every trip over at least
2 mV of fine steps from a level at least 4 mV beyond the other trip, because decision dwells
near mid-supply close to its threshold and a shorter approach reads the trip a step late. The code then holds the offset
within +-4 mV at 0 C and 1.1 V and at 70 C and 1.3 V as well.

On the drawn slicer the untrimmed offset is -1.19 mV mean and 4.50 mV sigma over the 30 mismatch
samples, codes 0010 to 1100 served every sample, and the half hysteresis read by the procedure is
2.25 to 3.25 mV (trim bench of `signoff run signoff/lasdemod_slicer.toml` in the clean-clone run of
commit 4eb34ff, extracted). Codes 0000 and 1111 switch cleanly, with cmp crossing mid-supply exactly
twice over the slicer block bench's triangle at every corner.

![Untrimmed and trimmed offset of the 30 samples](trim_offsets.png)

## Curves

The chain at the typical corner, with the level shifter and the slicer on their drawn layouts
(chain_fast at typical, `python3 -m lasdemod.plot` on the run of the circuits of commit 3102a03,
extracted). The carrier starts at 0.1 us and the data at 2.1 us, and every single 100 ns chip
reaches out.

![chain_fast at typical, extracted](chain_typical.png)

The slicer's transfer on the schematic at the typical corner with code 1000, from the slow
triangle of the slicer block bench (the transfer half of `make curves`, on commit 4eb34ff). cmp
and out switch at different levels of env - ref on the way down and up, which is the hysteresis.

![slicer transfer, schematic](slicer_transfer.png)

The error rate from the model against the carrier at rf, at several depths, for both ranges and
every corner (`make model` on commit ed2a2ae, model with schematic block parameters and the
slicer's noise as an estimate from .noise). doc/model.md gives the model's parameters and where
it departs from the transistors, which give more margin than the model in most cases. The
model's slicer parameters are those of the previous slicer and have not been taken again from
the redesigned one.

![model error rate, 5 Mb/s](error_rate_fast.png)

![model error rate, 1 Mb/s](error_rate_slow.png)

## Limits of use

A carrier of 600 mV drives the envelope into its floor near +0.05 V at the fast corner, where its
chip swing falls to 14 mV, so the 5 Mb/s range misses bits there (make range, doc/range.md). The
bias block, under the top level's load, takes up to 1.39 us to start at the crossings (ff
transistors with wcs passives on a fast supply ramp) and restarts from a forced zero in up to
1.32 us (make crossings at commit 93705c3, doc/crossings.md).

At ff transistors with worst-case passives, 1.3 V and 70 C, the 5 Mb/s range decodes first bits
after an unmodulated lead-in that put a single low chip before a high one with less room: the
shortest chip at out is 56.9 ns on 100001011100 after 2 us of carrier, against 85.9 to 89.6 ns on
the bench pattern at the sign-off corners (signoff/lasdemod_crossing.toml, clean-clone run of commit
4eb34ff), because ref is still near the carrier's level and the drawn slicer decides that chip
late.

## Layout

The level shifter occupies 6386 um2 and the slicer 6020 um2. The reference, bias and buffer are
not drawn yet. Pictures of both drawn blocks are in doc/layout_lasdemod_shifter.png and
doc/layout_lasdemod_slicer.png, written by `make pictures`.
