# Design failures

Each entry is a failure met while designing the first cut, its cause and its fix. The run that
showed it is named where it can be repeated.

## Bias reference

**Start-up held on by its own pull-up.** A long, weak pull-up device (0.15 um by 300 to 900 um)
coupled its channel charge into the start-up sense node during the supply ramp and released it
slowly, which kept the start-up branch on long after the core was up, or held it off. The pull-up
now feeds a diode to vbn through a weak follower, and a compact cut-off device copies the core
current to turn the kick device off.

**Overshoot and slow tail after start-up.** The kick current and the lag of the loaded vbp line made
the core overshoot and then settle slowly. Sizing the kick and cut-off devices only partly fixed it:
the bias bench still gives start_us above the 1.0 us row at the typical and fast corners
(`signoff sim signoff/lasdemod.toml bias --corner fast`).

**Loop gain read too high.** Breaking the loop at the gate of the degenerated device removed that
gate's capacitance from vbn, and the open loop read -2.3 dB. The bench now puts a replica gate load
on the broken side.

## Slicer

**Latching hysteresis stage too slow.** In a cross-coupled load that latches, the losing node
collapses to about 0 V and takes 180 to 500 ns to recover at these currents. Hysteresis now comes
from a small current steered into the winning branch, with a non-latching cross pair for gain.

**Systematic offset from the single-ended output stage.** Drain-induced barrier lowering in the
output NMOS gave 8 to 10 mV of offset. The gain of the cross pair reduced it to about 3.5 mV at
typical, and the trim removes the rest.

**Output mirror too slow.** The output stage's PMOS mirror (2 um by 2 um) put about 60 fF on its
gate line, which about 100 nA slewed in well over 100 ns, so the slicer delay at 20 mV overdrive was
90 to 210 ns. The mirror devices were reduced to 0.5 um by 0.5 um.

## Benches

**A `>` in a control block.** ngspice reads `>` inside `.control` as an output redirect. The decks
use `gt` and `lt`.
