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

Corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.1 V, 0 C, worst-case passives) and fast (ff,
1.3 V, 70 C, best-case passives). The schematic figures come from `signoff run
signoff/lasdemod.toml` on a clone of commit 4d475ec. The extracted figures, with the level shifter
and the slicer on their drawn layouts, come from `bash .ci/run` on a clean clone of commit c7a0ec8.
Bit errors are counted from the third bit, and a chip that does not hold below 0.3 or above 0.7 of
vdd through its middle half counts as an error.

| Parameter | Condition | Schematic, typ / slow / fast | Extracted, typ / slow / fast | Limit | Unit |
|---|---|---|---|---|---|
| Bit errors, 5 Mb/s | 400 mV, 50 %, 12 bits | 0 / 0 / 0 | 6 / 7 / 7 | 0 | bits |
| Bit errors, 1 Mb/s | 400 mV, 50 %, 5 bits | 0 / 0 / 0 | 0 / 0 / 0 | 0 | bits |
| Bit errors, 1 Mb/s | 200 mV, 50 %, 5 bits | | 0 / 0 / 0 | stretch | bits |
| Decision margin, 5 Mb/s | middle half of each chip | 29.0 / 27.5 / 21.8 | 28.1 / 26.1 / 22.8 | 12 min | mV |
| Decision margin, 1 Mb/s | middle half of each chip | 27.2 / 43.8 / 17.9 | 33.8 / 40.9 / 21.4 | 12 min | mV |
| Shortest chip at out, 5 Mb/s | 12 bits | 58.8 / 55.6 / 59.6 | 78.2 / 55.6 / 106.7 | | ns |
| First correct bit after carrier onset | supply ramp, slow corner | 1.470 | no error-free tail | 1.5 max | us |
| First correct bit after carrier onset | settled supply, slow corner | 1.269 | 3.202 | 1.5 max | us |
| Supply current | bench pattern, typical | 1.521 | 1.829 | 2.0 max | uA |
| Supply current | constant data, typical | 1.656 | 1.736 | 2.0 max | uA |
| Antenna-port capacitance | 2.4 GHz, 5 Mb/s range | 44.3 / 46.1 / 42.5 | 73.3 / 74.3 / 72.1 | 80 max | fF |
| Slicer offset after trim | 30 mismatch samples | -3.5 to +2.75 | -2.5 to +1.75 | +-4 | mV |
| Clamp shift, model against transistors | 400 and 600 mV, 1.5 and 2.5 us | | 2.50 / 3.08 / 2.05 | 10 max | % |
| Largest device terminal voltage | 600 mV carrier, fast corner | 1.317 | 1.328 | 1.5 max | V |

The schematic shortest chips come from the clean-clone run of commit 8b9c7a7, whose slicer had
four tail units against five now. The slicer's delay at 20 mV of overdrive is 62.6 ns rising and
56.8 ns falling on the schematic at typical (slicer block bench, commit 1484ae7). On the drawn
slicer at the slow corner it was 249 and 227 ns in a scratch copy of that bench (doc/failures.md).

With the slicer on its drawn layout, the fast range misses bits at every corner. Its extracted
wiring loads cmp with 39 fF, and at the slow corner that alone stretches the slicer's delay from
about 68 to 179 ns, too slow for single 100 ns chips. The slow range decodes at every corner, also at 200 mV peak with 18 mV of margin. Use
the 5 Mb/s range only once the slicer's drawn output node is brought within a few femtofarads of
its schematic load. signoff/pending lists this and every other open row.

## Trimming the slicer

You choose the trim code once, at 27 C and 1.2 V, from the slicer's two trip points. Hold env, step ref
in 0.5 mV steps of 200 ns and watch cmp. Measure code 1000 first, then codes 0100 and 1100 for the
direction and size of a code step, predict the code of zero offset and measure it and its
neighbour across zero. Take the one with the smaller offset. Approach every trip over at least
2 mV of fine steps from a level at least 4 mV beyond the other trip, because cmp creeps near
its threshold and a shorter approach reads the trip a step late. The code then holds the offset
within +-4 mV at 0 C and 1.1 V and at 70 C and 1.3 V as well.

On the drawn slicer the untrimmed offset is -3.59 mV mean and 5.57 mV sigma over the 30
mismatch samples, and codes 0010 to 1010 served every sample (trim bench in `bash .ci/run` on a clean clone of
commit c7a0ec8, extracted). Avoid code 1111, where
cmp creeps before it switches. The hysteresis read by this procedure at 200 ns a step is 6.0 to 8.0
mV, and it grows with shorter steps, so it is a dynamic figure rather than a static one.

![Untrimmed and trimmed offset of the 30 samples](trim_offsets.png)

## Curves

The chain at the typical corner, with the level shifter and the slicer on their drawn layouts
(`make sim` on commit 1484ae7, extracted). The carrier starts at 0.1 us and the data at 2.1 us.
Single 100 ns chips come out short or are lost at out, which is the open fast-range miss.

![chain_fast at typical, extracted](chain_typical.png)

The slicer's transfer on the schematic at the typical corner with code 1000, from the slow
triangle of the slicer block bench (`make curves` on commit 1484ae7). cmp and out switch at
different levels of env - ref on the way down and up, which is the hysteresis.

![slicer transfer, schematic](slicer_transfer.png)

The error rate from the model against the carrier at rf, at several depths, for both ranges and
every corner (`make model` on commit ed2a2ae, model with schematic block parameters and the
slicer's noise as an estimate from .noise). doc/model.md gives the model's parameters and where
it departs from the transistors, which give more margin than the model in most cases.

![model error rate, 5 Mb/s](error_rate_fast.png)

![model error rate, 1 Mb/s](error_rate_slow.png)

## Limits of use

A carrier of 600 mV drives the envelope into its floor near +0.05 V at the fast corner, where its
chip swing falls to 14 mV, so the 5 Mb/s range misses bits there (make range, doc/range.md). The
bias block takes 1.84 us to start at ss, 1.1 V and 70 C on a fast supply ramp (make crossings,
doc/crossings.md).

## Layout

The level shifter occupies 6386 um2 and the slicer 4721 um2. The reference, bias and buffer are
not drawn yet. Pictures of both drawn blocks are in doc/layout_lasdemod_shifter.png and
doc/layout_lasdemod_slicer.png, written by `make pictures`.
