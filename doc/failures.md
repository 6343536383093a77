# Design failures

Each entry is a failure met while designing the first cut, its cause and its fix. The run that
showed it is named where it can be repeated.

## Level shifter and reference

**Tank detuned by the port.** The first shifter put 57 fF on rf against the 45 fF that the antenna
fixture is tuned for, which cut the carrier to about 0.27 V. D1 and D2 were narrowed, wire loads
trimmed and C1 reduced to 0.6 pF, which brought the port to 44.9 fF (`python3 -m lasdemod.blocks
shifter_port`).

**Series mirror stacks doubled the run time.** Compensation currents of one fifth and one tenth
of a unit were first made from 5 and 10 unit devices in series. Every extra node costs CPU time at
2.4 GHz, so each stack is now one long-channel device (l = 20 um and 40 um).

**Rectifier diodes too weak with their wells at vdd.** A reverse body bias of 1.2 to 1.6 V left rg
at only -0.1 V in the slow range. The wells of Da and Db now sit on g, the rectifier's ground
return, which is vss in the slow range and rises with a in the fast range. This departs from the
literal node-voltage rule (n-well at vss or vdd) and is listed in the design review table.

**Carrier on the rectifier's return node.** The NMOS return is a high impedance at 2.4 GHz, so g
carried the carrier and starved Da. A 54 fF cap_cmim now holds g.

**Rectifier drained rg in the fast range.** The floating rectifier nodes pumped charge out of rg at
carrier onset. In the fast range a is now held at vdd through a weak PMOS pair, which keeps Db
reverse biased.

**The hold device loaded the tank.** A first hold PMOS of 1 um by 0.5 um put about 50 kOhm across
the tank and cost 9 % of the carrier. It is now 0.15 um by 1 um.

**Cascode overstress.** One cascode on vcp left up to 1.85 V across it at 1.3 V and a 600 mV
carrier. A second cascode with its gate at vss now splits the drop.

**rg pull-up.** A diode divider set rg near 0.67 V, which overstressed the switches, and only
0.22 V at the slow corner. It was replaced by a 5 nA mirror from vbp into one weak diode.

**Reference time constant.** The rppd's own capacitance counts almost fully in Rr Cr, so the
first reference gave 255 ns. Rr is now 1.0 MOhm and Cr 70 fF (172 ns at typical).

**Diode currents from the transient.** The sign of the PSP drain current of a reverse-biased,
diode-connected PMOS could not be trusted in the transient, so the diode currents come from a
separate DC deck (benches/blocks/shifter_diodes.spice).

**env chip swing smaller than planned.** With Mf's n-well at vdd the follower's gain is about 1/n
(0.6), so a 0.175 V step in sh's troughs gives about 85 mV on env, not 150 mV. This stays open.

## Bias reference

**Start-up held on by its own pull-up.** A long, weak pull-up device (0.15 um by 300 to 900 um)
coupled its channel charge into the start-up sense node during the supply ramp and released it
slowly, which kept the start-up branch on long after the core was up, or held it off. The pull-up
now feeds a diode to vbn through a weak follower, and a compact cut-off device copies the core
current to turn the kick device off.

**Overshoot and slow tail after start-up.** The mirror gates on vbp (about 0.8 pF) sat inside the
core's positive-feedback loop, so the core settled with a time constant of 0.45 to 0.7 us, and the
kick overshot at the fast corner and stopped short at the slow one. The bias bench gave start_us of
1.09 us at typical and 1.16 us at fast against the 1.0 us row. The core now drives only a lightly
loaded internal node, the vbp line has its own diode branch fed from vbn, and a small comparator
pulls the line down only while the units carry less than about 80 % of their final current. The
worst start_us is now 0.59 us (`signoff sim signoff/lasdemod.toml bias --corner fast`). The cost is
about 170 nA more supply current.

**Shortened core devices.** A shorter MN2 lightened vbn but let the core current follow vdd by more
than 10 % at the fast corner, and shorter core PMOS no longer copied 2:1. Both went back to
l = 4 um. The vbp line's NMOS feed needed a cascode for the same reason.

**Capacitor-coupled start-up.** A cap_cmim from vdd to the start node gave a fast start, but its kick
scales with the ramp rate, and a 10 % change of the capacitor moved the worst start from 0.71 to
1.19 us. It was dropped.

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

**Single chips missed in the chain.** With the first slicer (delay 100 to 150 ns at 20 mV
overdrive on the slicer block bench) chain_fast at typical decided only two-chip runs and gave 2 to
4 errors, although margin_mv was positive (13 to 24 mV): env was on the right side of ref in every
chip, but the slicer turned too late. Four causes were found and fixed:

- a 16 um by 0.5 um input pair loaded env with about 60 fF, which slowed env's release; the pair is
  now 16 um by 0.15 um in four fingers;
- the output sinks copied the fold diodes at half their current and slewed cmp at about 50 nA; they
  now copy one to one;
- the hysteresis current (about 20 nA) left only a few millivolts of overdrive beyond the trip
  point; it is now about 10 nA;
- minimum-size inverters on cmp drew about 1.5 uA of crowbar current while cmp slewed; the buffer's
  first stage and the hold inverter now have long channels.

Six variants of the chain were run at typical; the one kept gives errors = 0 at 1.87 uA
(`signoff sim signoff/lasdemod.toml chain_fast --corner typical`). Raising the follower current to
600 or 800 nA also worked but broke the 2.0 uA supply row.

**Input window lost at -0.25 V.** Shortening the fold diodes to 0.5 um raised the fold nodes, and
with both inputs at -0.25 V the pair no longer balances (offset about 33 mV, hysteresis nearly
gone). This stays open. env sits at +0.25 to +0.37 V at typical, but the fast corner and large
carriers bring it closer to the low end of the window.

## Benches

**A `>` in a control block.** ngspice reads `>` inside `.control` as an output redirect. The decks
use `gt` and `lt`.

**Supply current in the slicer bench.** The bench first averaged the supply current over simulation
samples, which crowd into the switching edges. It now takes a time average (`meas avg`).

**Timestep failures while toggling.** The slicer bench's toggle run stopped with 'timestep too small'
on an ideal supply source. A 10 ohm feed on each supply cured it.

**Post script and parentheses.** signoff runs a post command through bash, so an argument such as
`env=v(xdut.env)` must be quoted.

**Chain run time.** At reltol = 1e-4 the 2.4 GHz chain took more than 20 minutes at typical and timed
out. At reltol = 1e-3 the solver keeps the 20 ps step limit and chain_fast takes about 13 minutes.

**Release figure lost at the fast corner.** The chain script first measured env's release to the
level of a settled two-chip run. At the fast corner env reached only 88 % of that level within the
single low chip, so release_ns could not be computed, the script exited non-zero, and signoff
discarded the whole chain_fast run there, errors included. release_ns is now the 10 to 90 % rise to
env's level at the end of that same chip (tests/test_chain.py covers a release slower than a chip).

**Trim search stalled by the solver.** In 2 of 30 mismatch samples the transient stopped with
'timestep too small' on env when cmp flipped. A 1 pF tester capacitance on env and ref did not cure
it. The procedure now reruns a stalled threshold search once with Gear at reltol 1e-4, and its
message avoids the solver's wording, which signoff reads as a failed run.

**Start-up bench read an unsaved vector.** The bias_ready_us measure used v(vdd), which the deck's
.save line left out, so every later measure failed. v(vdd) is now saved.

**Sampling latency at the edge of a plateau.** The stricter error counter first took the latency
that maximised the correlation of out with the expected chips. With chips of unequal width that
correlation is flat over a range of latencies, and its first maximum put every sampling window at
one end of that range, so an 80 ns chip that a decoder reads was counted as an error. The counter
now takes the latency that serves the most chips, at the middle of the widest such range
(tests/test_manchester.py, narrow and unequal chips in both orders).

**Operating point lost at the slow corner.** Newton iteration, gmin stepping and source stepping
all fail from a cold start at ss, 1.1 V, 0 C. ngspice then falls back to a transient operating
point at the sources' time-zero values, which in a deck with a ramped supply is a dead circuit at
0 V. The settled start-up and port benches now take their operating point from 40 us of idle
supply after a 1 us ramp at 100 ns steps (`optran`), and the settle block bench shows that this
equals a 40 us transient at 2 ns steps within 0.02 mV on every node it prints
(`python3 -m lasdemod.blocks settle --corner slow`).

## Second revision: level shifter and reference

**Follower well on its own source.** Mf with its n-well on env was expected to give a gain near 1.
The gate-to-well capacitance coupled 42 to 67 mV of carrier onto env, and the 0.65 V of
source-gate drop that env's level needs put Mf into strong inversion at the troughs, so the chip
swing fell from 88 to 64 mV (shifter block bench). The well stays at vdd.

**Lumped capacitance of Rr.** The kit's rppd model puts half of a resistor's own capacitance on
each terminal, about 95 fF on env, which made env's attack slower than its release (55 against
32.5 ns at typical). Rr is now eight segments of one line, so its capacitance is spread as it
will be in the layout (attack 23 ns, release 25 ns on the shifter block bench).

**Longer and wider D1.** A 1 um D1 settled more slowly and raised v1's top by 12 mV at 1.5 us
after onset. A 40 um D1 added 7.4 fF at the port, detuned the antenna and cut the carrier at the
slow corner from 383 to 302 mV. Both were reverted, and Ic1 was lowered to 5 nA instead.

**Floating plate emptied rg into v1.** A longer S1 alone still carried 28 nA at 600 mV, because p1's
own charge after onset lifted its tops above rg. A small PMOS diode from p1 to vss now clamps p1
(S1 carries 0.03 nA at the fast corner, 600 mV).

**Rectifier pumped its return node.** In the fast range the open return let the doubler pump g
above 1.5 V. Ps, a PMOS from g to rg with its gate at vss, closes the pump onto rg in the fast
range, and g now peaks at 0.51 V (shifter_stress block bench, fast corner, 600 mV).

## Second revision: slicer and trim

**Degenerated and clamped loads.** Degenerated diode loads with a limited output stage gave 340 and
400 ns of delay, because the rhigh's own capacitance bypasses the degeneration at chip rate. A
mirror-load first stage with NMOS clamps gave 137 and 120 ns, because the clamps act only at 0.13
to 0.2 V and their width loads b.

**Hysteresis switch fed from a source.** A PMOS switch on cmp with its source on a current source
acts as a follower, stays on through mid-supply and left under 1 mV of half hysteresis. The
complementary steering pair stays.

**Output copies and DIBL.** Output sinks at half-supply drain voltage carried 2 to 3 times the
diode current, and a 3u/2u copy of a 2u/2u diode took the slicer to 968 nA. A short NMOS on vbn
(1u/0.5u) spans 20 to 138 nA over the corners, so current sources on vbn use 2 um or more.

**Delay bench started unequally.** The slicer bench started the rising delay 50 mV and the falling
one 20 mV past the trip points, which made part of the first cut's 101 / 69 ns asymmetry. Both now
start 20 mV past the other trip point (81 / 69 ns for the first cut).

**Long PWL alter.** An alter with several hundred PWL points fails with 'too many args', and the
trim went on at the old level. The staircase now rides on a DC source that one alter moves, and
that message fails the run.

**Tester-style thresholds through the reference.** With env stepped through lasdemod_ref in the
fast range, ref caught up within about 1 us of each step, and a triangle of half cycles of four
Rr Cr held 18 mV for only 250 ns, while the slicer needs more than 75 ns near its threshold. cmp
never toggled below 30 to 40 mV, so the trim still drives env and ref from the tester's sources.

## Second revision: bias and buffer

**Start-up feeder held on or cut early.** With the core at half density MSD could not take MSW's
current and the feeder never turned off at the slow corner. A strong MSD stopped injection at 50 to
70 % of the final current, and the core's own tail then took 1.2 to 2.7 us. The core is back at
unit density with MSD 2u/1u against MSW 0.15u/50u.

**Switched feeder pulled start negative.** With MSW below the switch, forming MSW's channel took
charge from start (-0.15 V on a 1 us ramp). MSW now sits at vdd.

**Kick comparator left on.** A narrow MNS or a long pair kept MK partly on at the fast corner, and
the unit current followed vdd by 16 % on the 100 us ramp. MPS stays one unit and MNS 0.7u/4u.

**Starved buffer cost a chip.** A current-starved first buffer stage saved about 23 fC a cycle,
but the low chip of bit 11 at out shrank to 46 ns and first_bit_us rose to 2.506 us at the slow
corner (startup bench). The buffer is back to the first-cut chain.

**Stress during the supply ramp.** The charge split of long devices with floating drains pumps
some nodes to -3.8 and +4.3 V during the supply ramp and the bias kick. The stress row is judged
from 1 us, when the bias is up, and the start-up window is printed apart (startup_stress_v).

**Shortest chip missed at the window's edge.** min_chip_ns first looked for edges of out only
between the counted bits' start and end shifted by the latency. In chain_slow at the slow corner
out fell slightly before that shifted start, so the first chip's leading edge was outside the span
and the figure read 982 ns for 500 ns chips. The span now reaches up to half a chip beyond both
ends (510 ns on the same raw file).

**Six tail units in the slicer.** To decide single chips sooner, the tail was raised from four to
six units with the hysteresis current and trim DAC scaled alike. The delay at 20 mV fell from 89 to
69 ns at the slow corner (slicer block bench), min_chip_ns rose to 71.5 ns at every corner and the
settled start-up met 1.5 us with 1.263 us, at 1.86 uA on constant data (clean-clone run of
commit 0c89f8a). In the same run the trim of sample 23 failed, because at code 0000 cmp chattered
once at its threshold (flip, flip back 118 ns later on the next 0.5 mV step, flip again). The
slicer went back to four units, and the settled start-up row stays open.

**Settled start-up with four tail units.** Trapezoidal integration raised the carrier at the port
by about 15 %, but the settled start-up at the slow corner still gave its first correct bit at
2.277 us (`signoff sim signoff/lasdemod.toml startup_settled --corner slow` with four tail units).
Five tail units gave 1.269 us in the same run, and all 30 trim samples then held within -3.5 to
+2.75 mV, so the slicer now has five.

**Trim direction taken at the extreme codes.** With the coarse 4 mV staircase, sample 1 failed at
code 1111: cmp crept from 0.05 to 0.5 V over four steps (16 mV), rose to 0.74 V and fell back to
0.19 V before it switched. At that code the trim current into one branch is large against the
hysteresis current, and the output stage stays near its linear region. The direction of the trim
is now taken at codes 0100 and 1100, and the behaviour at codes 0000 and 1111 is listed as open.

**Trim windows and the slicer's creep.** A trim took about 0.7 CPU minutes a sample in a
clean-clone run. Fine windows around predicted trips cut that, but near its threshold cmp creeps
for more than 150 ns of a 200 ns step. A rising window that began only 1 to 1.5 mV below the trip
read the trip one step late, and a falling window entered straight after the rising trip read
the falling trip up to 2 mV early, because cmp had not yet switched fully. On a coarse staircase
of 4 mV steps of one dwell, cmp lagged by up to one and a half steps, so coarse steps now last two
dwells. After a change of the upper trim bits, the next code's trips moved by up to 1.5 mV for
0.6 us, so a run holds 2 us after every code change. Trapezoidal integration at reltol 1e-3 moved
one trip by 1.5 mV against Gear at 1e-4, while Gear at 1e-3 gave the same trips (trim sample 1).
With these rules `signoff sim ... trim --samples 30 -j 2` took 12.5 CPU seconds a sample in the
slicer configuration and 13.8 in the chain configuration, against 68 for the previous procedure on
samples 1 to 5, on a machine shared with other runs. It picked the same codes on those five samples,
and single trips moved by one 0.5 mV step.

**Port bench operating point with a supply ramp.** Forcing the fallback operating point to a 40 us
transient with a 1 us supply ramp (`optran 0 0 0 100n 40u 1u`) stalled with 'timestep too small'
on the antenna coil at the typical and fast corners, so port_capacitance had no value there. The
port bench now tries Newton iteration first and falls back to 40 us of idle supply without a ramp.

## Time step

**Antenna tank damped by the integration.** `make step` ran chain_fast at typical with the 20 ps
step and again with 10 ps (doc/step.md, on the six-unit slicer variant, whose shifter and
reference are those of this revision). The carrier's peak at the port rose from 337 to 395 mV,
sh_shift_mv from 123 to 179 mV and margin_mv from 25.2 to 29.9 mV. Gear integration at twenty
points a period damps the Q = 10 antenna tank, so every chain figure of this project is taken at a
carrier about 15 % below the one that the bench sets, and the first cut's remark that the clamps
load the tank to 317 to 345 mV rests largely on this. The 2 % step check fails.

**Trapezoidal integration at 20 ps.** With method=trap the carrier at the port reached 402 mV at
20 ps and 396 mV at 10 ps (chain_fast at typical, run by `signoff sim` with trap in place of gear).
margin_mv moved by 1.3 % and sh_shift_mv by 3.3 % (185.4 against 179.5 mV), so the tank is no
longer damped. The remaining error is the frequency warping of the trapezoidal rule, which
detunes the Q = 10 tank by about 0.75 % at 20 ps. Every bench now uses trap. The 2 % check still
fails on sh_shift_mv, and a 15 ps step would cost a third more CPU time.

## Layout

**Implant gap between PCells.** The PMOS PCells of the level shifter placed 0.5 um apart left a
0.14 um gap in pSD (rule pSD.b). One pSD region now covers each closely placed group.

**Via pads on narrow pitches.** 0.38 um via pads on the 0.51 um strip pitch of the 0.13 um range
diodes broke M2.b, and 0.3 by 0.3 um Metal2 pads between stacked Via1 and Via2 in the slicer broke
the least area of M2.d. The shifter's stubs now take 0.29 um pads, and the slicer's stacks have
0.3 by 0.5 um of Metal2.

**TopVia1 and TopMetal1 on the MIMs.** TopVia1 at a 0.8 um pitch left 0.38 um between vias
(TV1.b), and the cmim PCell insets its TopMetal1 from the via grid by 0.1 to 0.55 um, so a fixed
inset failed TM1.b. The vias are now at a 0.9 um pitch, and the script reads the TopMetal1 box
from the PCell.

**Metal3 notches and short tracks.** Via pads wider than 0.2 um Metal3 tracks left notches (M3.b),
and a track with one pin was under the least area (M3.d). Vias sit on the tracks without pads of
their own, and every track has a least length.

**Contacts at a strap's end.** The first and last contacts on the slicer's DAC and tail gate
straps sat 0.02 um from the strap end (M1.c1). They now start 0.15 um inside it.

**Port capacitance of the first shifter layout.** The first drawing gave 98.2 fF at the port,
because the nets behind the coupling capacitors ran long (v1 43 fF, a 20 fF, p2 19 fF). Each clamp
stage was moved under the corner of its capacitors, Ca over the range diodes, and those nets onto
short straps above the row, which gave 84.3, 75.6 and then 73.3 fF at typical (port bench of
signoff/lasdemod_shifter.toml). About 14 fF of what remains is the rf bottom plates of C1 and X1,
7 fF the v1 bottom plate under C2 and X2, and 32 fF the devices.

**Antenna fixture tuned for the schematic port.** With 73 fF at the drawn port against the 45 fF
that benches/antenna.spice was tuned for, the carrier at the port fell from 369 to 156 mV. The
fixture's cport is now the drawn port's 73 fF, which brought the carrier back to 403 mV (port
bench at typical, chain configuration).

**Coupling between the fold nodes.** a and b coupled by 19 fF while their trunks and tracks were
neighbours. vss between the trunks and a spare track between a and b in each channel cut it to
6.6 fF.

**Slicer wiring too slow for the chain.** The first slicer layout joined every net through
Metal2 tracks between the rows and Metal3 trunks at the block's left edge. Extracted, a and b
carried 45 and 49 fF, cmp 48 fF, mirror 46 fF and hold 26 fF, against 1 to 3 fF of estimated
wire load. The trim still held every sample, but in the chain at the slow corner cmp never
switched in the settled start-up bench and chain_fast missed 8 bits (`signoff sim
signoff/lasdemod.toml chain_fast --corner slow` with both blocks drawn).

**Slow chain cut short by the drawn slicer's latency.** chain_slow stops at 7.3 us. With the drawn
slicer the latency at the slow corner grew from 72 to 221 ns, so min_chip_ns needed data 21 ns past
the end of the run and the post failed, although all five bits decoded (clean-clone run of commit
f7c01c1). The deck now stops at 7.6 us, and `signoff sim signoff/lasdemod.toml chain_slow --corner
typical,slow,fast` gave zero errors, margin_mv 33.8 / 40.9 / 21.4 and min_chip_ns 424 / 426 / 465
at typical / slow / fast with both blocks drawn.

**Slicer output node too heavily loaded.** The slicer's delay at 20 mV overdrive at the slow
corner is 68.8 ns rising and 65.8 ns falling on the schematic and 247 and 224 ns on the extracted
layout. Loads added one at a time to the schematic show where the time goes: 39 fF on cmp alone
gives 179 and 168 ns, 19 fF on a and b gives 93 and 87 ns, 27 fF on mirror gives 80 and 69 ns and
25 fF on hold changes nothing. Even 10 fF on cmp with 8 fF on a, b, mirror and hold gives 112 and
105 ns. cmp is driven by one branch current of the output stage, about 2.8 ns for each femtofarad,
so the drawn cmp must come within a few femtofarads of the schematic's 1 to 2 fF. Of cmp's 38.7 fF, 12.8 fF couple to mirror and 9.1 fF to hold on neighbouring trunks
and tracks (`signoff extract signoff/lasdemod_slicer.toml`), and both swing against cmp, so
they count nearly twice. The output stage
and the hold inverter must be drawn as one cluster with the cmp port beside it, instead of
reaching the left-edge trunks. These runs used scratch copies of benches/blocks/slicer.spice with
only the delay step, which the project does not keep. The drawn slicer is unchanged.

A third layout trial kept mirror, cmp and hold off neighbouring tracks and put static trim lines
between their trunks. cmp fell to 32.7 fF, with 3.9 fF left to mirror, mirror to 19.9 fF and hold
to 24.1 fF, but the delay at the slow corner only fell from 249 and 227 ns to 202 and 186 ns (same
scratch bench on the extracted netlists). That is far from the 100 ns chips, so the trial was not
kept, and the channel and trunk scheme is not the way to the speed that the chain needs.

**Schematic chain detuned by the drawn-port fixture.** Since the antenna fixture was tuned for the
drawn port's 73 fF, the schematic shifter's 44 fF port leaves the tank off resonance. `signoff sim
signoff/lasdemod.toml chain_fast --corner typical --schematic` gave rf_peak_mv 153, 3 bit errors
and margin_mv 8.3, where the same bench had 0 errors and 29.0 mV before the retune. The schematic
figures in the README therefore come from commit 4d475ec, and a schematic comparison now needs the
fixture's cport set back to the schematic port.

## Records

**Range record lost its 600 mV table.** lasdemod/records.py matched only summary lines of the form
"bench corner:", so lines such as "chain_fast typical amp=0.6:" were dropped, and a run in which one
post failed was written as printing no figures. The pattern now takes the swept parameters, the
record lists the runs that gave no figures under the table, and `--reuse` wrote doc/range.md again
from the saved logs.


## Model and CI time

**Model fault rerun the whole model bench.** The sources fault first failed model_min_shift,
the smallest transistor shift of the model bench. A fault reruns its row's bench at every corner,
and that bench carries a 2.5 us transient of two drawn shifters, about 7 CPU minutes a corner, so
the fault alone cost about 21 CPU minutes. It also missed the row by only 1.3 mV at typical
(98.69 against 100 mV). The model's own prediction from the block simulations is now a bench of
its own (model_clamps, about 0.2 CPU minutes a corner), and the fault fails its row
model_clamp_shift at 99.15 mV at typical and 49.54 mV at slow (scratch copy with the patch,
`signoff sim signoff/lasdemod.toml model_clamps --corner typical,slow,fast`).

**Chain runs slower than budgeted.** The plan allots the chain runs about 130 CPU minutes from a
cost of 1.7 to 2.1 CPU minutes per microsecond of carrier. On the extracted core, chain_fast at
typical took 947 CPU seconds for 4.75 us here (make sim), about 3.3 CPU minutes per microsecond.
A 0.6 us copy of the deck with `rusage all` made 30014 time points with 2.83 Newton iterations each,
and 89 % of its time went into loading the devices (161 MOS, 18 of them layout dummies with all
terminals on one net, and the rppd segments). The step, the pattern and the lead-in stay, so
the chain runs took 259 CPU minutes in the clean-clone run of commit c7a0ec8, against 132 for the
same decks in the clean-clone run of commit 1a5c918, and make check took 345 in all, over 180.

**make sim stopped before its plot.** make sim ran signoff sim and then the plot, so a missed row
ended make before doc/chain_typical.png was written, and the committed plot still showed an
older bench with the carrier at 1 us. The plot is now written first, and make then ends with
signoff's status.

**Chain model below the transistors' margin.** The first chain part of the error model gives
less margin than chain_fast and chain_slow at 7 of 9 compared points (fast range 23.2, 26.7 and
16.1 mV against 28.1, 26.1 and 22.8 mV extracted, `make model` on commit ed2a2ae). Its reference
follows the reference cell in ngspice within 0.5 mV, so the difference lies in env: the chip
levels come from the schematic shifter, the slow range reuses the fast range's levels, and the
model holds the clamp shift through the data. No fix yet, and the model row stays pending.

**Shifter block bench detuned by the drawn-port fixture.** At its defaults the shifter block bench
drives the schematic shifter (about 45 fF) through the antenna fixture tuned for the drawn port's
73 fF, and gave only 159 mV at rf for a 400 mV setting. make model passes cport=45f to its
shifter runs, which brings the carrier to 362 to 378 mV. The README's block-bench table predates
the retuned fixture and is not reproduced at the defaults.


## Bias restart

**Forced zero restarted only through leakage.** Once the start-up feeder had cut itself off, a
core forced to zero at a steady supply came back in 10.96 us at typical and not at all within
the run at the slow corner (bias bench, forced-zero case, old netlist). A re-arm now compares a
fixed long PMOS (MPR) with half a unit from vbn and pulls en low whenever the core falls below
about half its current, so the feeder runs again.

**A voltage detector could not tell zero from running.** vcp - nc reaches 0.47 V while running at
the fast corner but only 0.76 V at zero at the slow corner, which leaves no usable threshold. The
re-arm compares currents instead.

**The re-arm released slowly.** With MPR at l = 200 um and no clamp, the sense node took about
1.2 us to fall, which kept the feeder on and added a dip when it turned off. A diode (MWD) on the
sense node limits its swing.

**The vbp kick undershot after a restart.** The feeder brought the core back within about 0.2 us,
but vbp started from vdd and the kick pulled it 34 to 41 mV below its final level, so the first
re-arm restarted in 1.52, 0.60 and 1.18 us at typical, slow and fast. Smaller or current-limited
kicks, a buffered kick and a deficit-following kick each failed a start or the restart. While en
is low, vbp is now tied to a replica of its own diode and sink (five units against four), which
catches the undershoot: 0.82, 0.94 and 0.74 us.

**The clamp lifted vbp as it let go.** Switched by en alone, the sink's switch opened before the
diode's, so the replica diode pushed current into vbp with nothing against it. Two minimum
inverters now drive both switches from one edge. A diode switch on the drain side turned itself
back on, so the diode is switched at its vdd source.

**The replica's level moved with the corner.** The uncascoded sink's DIBL differs from the unit's,
so typical wanted a higher diode ratio and slow a lower one. The ratio is 5 to 4 with the clamp
held longer (CE 2.5 by 2.5 um). A cascoded sink showed the same spread. The restart at the
crossings is 0.52 to 1.48 us, and the 0.5 V dip now takes 1.8 us at typical.

**The clamp's inverters leaked at the fast corner.** They added 0.8 to 5.1 nA, growing with their
length. They are minimum size, the switches 0.3 um wide, and MPR was lengthened to 440 um, so
bias_na stays at or below its earlier figure at every corner.

## Bias under the top level's load

**The bias bench carried a third of the load.** Its rig hung 20 PMOS units and 50 fF on vbp and
nothing of the slicer's fold sinks on vbn, where the top level puts about 260 um2 of gate on vbp
(I1, I2, Pm and Fa in the shifter, MT, the trim sources, DB, H and MCP in the slicer) and the fold
sinks' 45 um2 on vbn. With the top level as the load (the drawn shifter and slicer, reference,
buffer and output inverter), the bias started in 1.964, 0.783 and 1.422 us at typical, slow and
fast and restarted from the forced zero in 2.477, 1.183 and 1.720 us, against 1.0 us (`signoff sim
signoff/lasdemod.toml bias` at each corner, commit 7e4ce68). One 50 nA diode settled vbp with a
time constant of about 1.4 us after the restart clamp let go some 11 mV short of the final level,
and at the fast corner on the 1 us ramp the core's own node, loaded by the fold sinks, came back
slowly once the feeder stopped. The bench now carries the top level, and the rig's ramped supplies
start from 0 V.

The attempts ran on scratch copies of the bench (both fast ramps and the forced zero, the rest of
the top level as load, the final current taken at the end of an 8 or 14 us run) at the three corners;
those decks are not kept. Each figure is the worst start or restart over the ramps.

1. **A stronger restart clamp** (12 units against 4, with the uncascoded 5 to 4 diode ratio or a
   cascoded sink at 1 to 1). Typical started in 0.69 us, but the slow corner took 1.19 to 2.08 us and
   the fast corner's 1 us ramp 1.43 to 2.15 us: the clamp's release kicked vbn and nc through the
   large sink.
2. **A line of its own for the fold sinks** (vbo, one unit from pc into a unit diode). The core's
   node got lighter and the fast corner's 1 us ramp mostly met (0.63 to 0.95 us), but the new line slewed
   on its own 50 nA at the slow corner (1.40 us) until MTIE tied it to the core while the clamp
   holds. The feeder's cut-off (MSD) then traded typical against slow: 2 um left typical at 1.59 us,
   1 um overshot the core by 20 % at the fast corner (3.2 us).
3. **More current in the vbp line**, 2, 3 and 4 units. Alone, 2 units gave 1.06, 1.00 and 1.42 us,
   and the fast corner's 1 us ramp stayed slow. With the vbo line and 3 units the bench's start met
   (0.80, 0.86 and 0.82 us) but the forced zero took 1.05 us at the slow corner, where the clamp's 5 to 4
   ratio holds vbp about 4 mV high.

**Fix.** Both lines together: vbp at four units (200 nA), the vbo line tied to the core while the
clamp holds, MSD 1.9 um, MK 0.5 um and CE 5 by 5 um. CE's size sits between the typical corner,
which starts later with a shorter clamp (1.01 us at 4 um), and the fast corner, which restarts
later with a longer one (1.10 us at 6 um). The start is 0.863, 0.739 and 0.849 us and the restart
0.741, 0.891 and 0.902 us at typical, slow and fast (`signoff sim signoff/lasdemod.toml bias`,
commit 93705c3). The block draws 488.0 nA at typical instead of 290.9 nA, listed as bias_current.
Because the pin vbn is now a line of its own, the bench forces the core's node as well in its
forced-zero case.

The fix's sizes came from sweeps of the same few sizes (line units, MK, MSD and CE) over more than a
hundred combinations on the scratch decks, which is more than three tries of one kind; the chosen set meets
both rows at the three corners with at least 10 % in hand, and the crossings stay listed under
crossing_bias_startup.

**The loop-gain rig found no operating point with the shifter.** With the level shifter in the
open-loop rig, ngspice's operating point failed at the slow corner for one candidate and at
typical for another (gmin and source stepping, then the transient fallback), because the shifter's
capacitor-coupled nodes have no firm DC level. Its gates sit only on vbp and vcp, outside the
core's loop, so that rig now carries the reference, slicer, buffer and output inverter with env
held at 0.2 V.

**The old bench started from a powered operating point.** Its ramped supplies had their full value
as DC value, so ngspice took the operating point at full supply and each rig began its ramp with
partly charged nodes. The ramped supplies now have 0 V as DC value, so every start is from 0 V.

## Slicer redesign

**The new slicer's delay spread.** The folded cascode meets the delay at 20 mV (37.0 ns at the
slow corner on the schematic) but t(5 mV) - t(70 mV) plus the rise-fall difference is 55.7 to
57.1 ns against 25 ns. cmp leaves its rail on the input current alone, so that part of the delay
scales with 1/overdrive. Three circuits were tried and not kept: a rail-to-rail cmp with a weak
port inverter (about 150 ns), a pseudo-resistor from mirror to cmp to bound its swing (gain 0.8
with its gate at vss, no bound at vbp), and clamps on cmp biased from vcn (the lower too weak, the
upper left the port inverter conducting at the fast corner).

**Hysteresis and trim polarity.** The first steering fed the losing branch and gave negative
hysteresis, so decision and hold now steer the other way round. The DAC's steering was then
reversed by reading the block bench's env minus ref convention, while the trim steps ref against
a held env. A set bit steers into a again.

**Trim chatter at mid-supply.** decision dwells near mid-supply for about 70 ns close to a trip,
and a single vdd/2 threshold read one flip as several, so 6 of 30 samples failed with "flips
back". The trim now reads the pin as a logic input would, with a band a third of the way from
mid-supply to each rail. Wide searches are also centred on the 4 mV grid, because off-grid
centres gave trips 0.3 mV apart for equal slicers, which read as a trim effect.

**Bench counters.** ngspice vectors do not survive a new tran, and a while loop over vector indices
miscounted cmp's crossings. The slicer bench keeps scalars in set variables and counts crossings
with meas cross=k. The expected missing crossings 3 to 5 are listed in the bench's may_fail,
because signoff otherwise voided every run on the missed measure.

**First layout of the new slicer lost its hysteresis.** Drawn with the output cluster at the end of
the fold and switch rows, its extracted half hysteresis was -0.12 mV at the slow corner, cmp
crossed mid-supply five times at the end codes, and typical stopped with "timestep too small".
It had 8.8 fF of wire on cmp, 8.9 on hold and 2.7 fF between hold and mirror. It was not kept.

**Second layout.** The port stage, kicks, hold inverter and hysteresis switches sit in one row
under the cascodes and mirror, and the gates of one row meet the drains of the other in a single
channel, so cmp and mirror each have one short track. cmp is 4.8 fF in all. While it was drawn:
all ports shorted in LVS because the pins were collected before the rows had their heights; small
trim inverters in the fold row's tight 0.3 um gap broke metal1 spacing; two pins reaching one
track 0.22 um apart broke via spacing until they shared a via; and a read 45 fF until every
device was drawn with its real drain on the right, because the extractor names the right-hand
stripe the drain and a long device's gate-source capacitance then lands on the net named as
source. Moving the trim inverters into the port row (hold 10.7 fF) and a two-finger kick (hold
7.9 fF) made things worse and were reverted.

**Drawn delay.** The drawn slicer doubles the delay (68.4 ns at the slow corner against 37.0 on
the schematic). Removing one net's extracted wire capacitors at a time from a delay-only copy of
the slicer bench (slow corner, 20 mV, scratch decks not kept) showed where the time goes: 68.0 ns
with every capacitor, 57.9 ns without those on a and b (about 33 fF), 42.6 ns without those on cmp
(3.3 fF) and 35.5 ns without both, against 36.7 ns on the schematic. cmp, which swings rail to
rail on the input current, costs about 7 ns for each femtofarad, and a and b about 0.4 ns.

**Bit lost at the crossing of ff transistors and wcs passives.** At ff, 1.3 V and 70 C with wcs
passives, chain_fast on 100001011100 loses the third bit (min_chip_ns 44.9, `signoff sim
signoff/lasdemod_crossing.toml chain_fast`, commit 679352f). Its first counted carrier-high chip
follows a single low chip, so ref, which sits at env's carrier level through the lead-in and
moves slowest with wcs passives, stands only about 15 mV from env, and the drawn slicer's delay
at that overdrive takes most of the chip. The same run decodes with the schematic slicer (82.5 ns),
with 4 and 8 fF of estimated wire on a and b (79.8 and 77.1 ns), with the extracted capacitors of
cmp removed (67.6 ns) and with those of a and b removed (74.2 ns).

A third layout (commit 440a458) put everything on a and b into one channel, which took their wire
from about 16 to 8 to 10 fF and cmp to 4.3 fF. The crossing then decoded with min_chip_ns 61.4 and
the slicer's delay at 20 mV fell to 62.7 ns at the slow corner. Its trim failed trimmed_offset on
one sample, which chose code 1001 with +0.25 mV at typical but read +4.25 mV at 0 C and 1.1 V and
-2.25 mV at 70 C and 1.3 V (`signoff run signoff/lasdemod_slicer.toml`), and no code holds that
sample within 4 mV at all three points. At the operating point a and b sat at 68 and 78 mV at
0 C, against about 103 mV of saturation voltage in the fold sinks, so the sinks' currents followed
their drain voltages and the offset followed temperature. A 24 um vcn diode (commit 308cb09, was
16 um) lifted a and b by 20 to 40 mV, and the same run then gave -2.0 to +2.0 mV over the 30
samples. In the clean-clone run of commit d71e79f, however, device_stress read 1.881 V at the fast
corner against 1.5 V, on the drain of the shifter's XI1 (l = 40 um) at the start of the stress
window. In that run's waveform the drain falls to -1.9 V at 0.8 us, while vbp and vcp settle
after the supply ramp, and climbs back above 0 V only at 1.1 us. The third layout alone does the
same: `signoff sim signoff/lasdemod.toml stress --corner fast` gave 1.879 V on commit 3082fa1 (vcn
diode 16 um) against 1.391 V on commit 4f3443a, so the vcn diode is not the cause. The layout
changes no shifter device, but it carries about 67 fF of wire on vbp against 78 fF before, which
may change that start-up transient. This was not checked further. Both commits were reverted, so the drawn slicer is the second layout again, and the
crossing row stays open.

**The crossing decoded after the bias change.** In the clean-clone run of commit 93705c3, where the
bias's vbp line carries four units and the slicer's fold sinks hang on a line of their own (section
Bias under the top level's load), the crossing gives 0 errors, min_chip_ns 52.2 and a margin of
14.5 mV. At that corner an NMOS unit on the new line carries 58.5 nA against 55.6 nA on the old
core node (scratch copy of the bias bench, 8 us after a 0.1 us ramp), and the PMOS unit on vbp
51.3 against 51.8 nA. The slicer's delay at 20 mV is unchanged (68.4 ns at the slow corner), so
the row holds with less room than at the sign-off corners.

**Room at the crossing, eleven tries.** Each try was a scratch copy of commit 25e3e29 with the
extracted slicer, run with `signoff sim signoff/lasdemod_crossing.toml chain_fast` and chain_fast
at the fast corner (where margin_fast is smallest). Before them the crossing gave min_chip_ns
52.2 and a margin of 14.5 mV, and the fast corner 22.9 mV. At the crossing the first counted high
chip is the worst (14.5 mV), while at the fast corner it is the second of two high chips, where
ref has followed env for 200 ns.

| Change | Crossing min_chip_ns | Crossing margin, mV | Fast margin, mV | Also seen |
|---|---|---|---|---|
| third layout again, vcn diode 24 um | 57.9 | 14.6 | 21.9 | device_stress 1.32 V now; at fast the slicer no longer decides with both inputs at -0.25 V |
| the same, vcn diode 0.18 by 24 um | | | | decides there (41 mV offset), but one trim sample stopped ngspice on a timestep too small |
| Cr 50 fF | 60.3 | 16.0 | 21.5 | typical 28.1 mV, slow 24.8 mV |
| Cr 40 fF | 64.7 | 16.8 | 20.7 | |
| hysteresis source 0.35 um | 56.9 | 14.4 | 22.9 | kept (commit 4eb34ff) |
| 0.35 um and Cr 60 fF | 60.8 | 15.2 | 22.2 | |
| 0.35 um and Cr 50 fF | 64.4 | 15.9 | 21.5 | |
| third layout and Cr 50 fF | 65.7 | 16.1 | 20.3 | |
| tail at seven units | 45.5, 1 error | 14.6 | 22.8 | typical min_chip_ns 82.1 |
| tail at five units | 53.1 | 14.5 | 23.0 | the slicer bench stopped at slow on a timestep too small |
| fold sinks 3.4 um (21 % more current) | 78.6 | 14.4 | 23.0 | supply 1.943 uA at typical on the bench pattern and 2.085 uA on constant data (limit 2.0); trim sample 29 read +5.75 mV at 0 C |

A shorter Rr Cr moves ref off the lead-in level sooner but lets it follow env further through a
double chip, so it buys the crossing's first chip with the fast corner's margin. The hysteresis
source gives about 1 mV of overdrive back at no cost to any margin, and was kept. More tail current
lost a bit, and less gained nothing, so the pair's gm alone does not set that delay. The fold
current is the lever that works: 21 % more of it raises the crossing's shortest chip to 78.6 ns and
cuts the slicer's spread to 90.5 ns at slow. It takes constant data over the 2 uA supply limit, and
on one trim sample the code chosen at 27 C (+0.5 mV) read +5.75 mV at 0 C and -4.25 mV at 70 C. Why
that sample drifts was not checked. These are more than three tries of one kind, sizes nudged on the
slicer and the reference, so the work on this part stops here. The crossing row is met with 56.9 ns
(clean-clone run of commit 4eb34ff), and the slicer's delay, spread and port edge stay listed with
their best figures.

**A block run stopped at an edge.** With the narrower hysteresis source, the schematic slicer block
bench at typical stopped its 70 mV run at decision's rising edge (4.02 us) on ngspice's "timestep
too small", with trouble at vdds, so that run printed no rise delay and no spread. The same run
alone, from the same trip points, rises at 4.0224 us (22.4 ns), and the other two corners ran
through. The same message stopped scratch runs of two of the tries above (the tail at five units
at slow, and one trim sample with the 0.18 by 24 um vcn diode). Its cause was not found.

## Trim through rf

**ngspice alter refused the envelope.** The tester's envelope had 552 points, written every 10 ns
through the lead-in and every ramp, and alter stopped with "too many args". ngspice 45's alter
takes at most 1000 words (498 points). The envelope is now written only from the halt on, with
points within 3e-5 of a straight line dropped, which moves y by 0.007 mV in the tester's model.

**A halt 5 ps short.** The stop time was written with six digits, which after 10 us rounds down by
up to 5 ps, so ngspice halted short of the probe's end and the procedure stopped two of three
samples. It is written with ten digits and checked against the value written.

**The clamps' release biased the tester's reading.** Below the amplitude that set the clamps, env
drifts up by 20 to 25 mV/us, which read every offset about 4 mV low. The release is part of the
tester's model of the chain. Large positive balance segments pushed the envelope above full
carrier, so they are capped at 20 mV and ordered, from a baseline of 0.8.

**Resets too short for the drawn slicer.** It stayed high through 150 ns resets even at -46 mV,
so resets last 300 ns.

**Detuned schematic runs.** benches/antenna.spice tunes the fixture for the drawn port (73 fF),
so a schematic run reached only about 37 % of each asked level and 153 mV at rf in chain_fast.
Schematic chain runs pass cport=45f, and the trim through rf sets it when the shifter netlist
has no parasitic capacitors.
