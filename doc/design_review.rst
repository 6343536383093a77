Design review
=============

The plan was reviewed before any circuit was simulated, in two rounds, and again after the first cut. Each finding below is a
failing case worked by hand or with a behavioural calculation, the fix that the plan now carries,
and the run that covers it in this project. The status column says what that run shows today.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 1
     - With 200 nA of compensation the clamp tops sit at 0.38 to 0.44 V at the slow corner, which
       leaves the slicer's tail 0 to 50 mV at 1.1 V.
     - blocker
     - Nanoampere compensation, a PMOS trough follower, slicer window -0.25 to +0.6 V with
       0.15 V across the tail at 1.1 V.
     - Shifter block bench at every corner (tops, means, shifts, idle and env levels). Slicer
       block bench at the slow corner (window, tail headroom). chain_fast and startup at the
       slow corner.
     - Met in the chain: chain_fast has no errors at every corner and startup gives 1.475 us at the slow corner (clean-clone run of commit 8b9c7a7). The slicer keeps only 0.144 V across its tail at the slow corner (slicer block bench), so that part is open.
   * - 2
     - Envelope release too slow on a loaded clamp node (83 to 285 ns against 30 ns).
     - blocker
     - env is the follower's source with 400 nA of pull-up. No carrier filter.
     - chain_fast prints release_ns and margin_mv at every corner.
     - Partly met. env is the follower's source, but release_ns is 52 ns at typical in chain_fast against the 40 ns plan, because the rppd of Rr adds about 100 fF of its own to env. margin_mv is 13.6 mV at typical.
   * - 3
     - Capacitive division leaves 0.71 to 0.87 of the carrier on sh.
     - major
     - C2 at least ten times the shunt capacitance on sh.
     - Shifter block bench prints the carrier amplitude on v1 and sh. chain_fast prints
       margin_mv.
     - Met. 0.90 of the carrier reaches sh at every corner (shifter block bench).
   * - 4
     - An NMOS on the switched plate of Cr conducts below ground in the fast range.
     - major
     - The extra Cr hangs from ref through a PMOS switch, other plate at vss.
     - Reference block bench in both ranges. chain_fast at the fast corner.
     - Met. Residual 18.8 mV at bit 3 and 2.0 mV at bit 5 in the fast range, 17.7 and 1.7 mV in the slow range, at typical (reference block bench).
   * - 5
     - Range switches with their gate near vss conduct in the fast range.
     - major
     - rg is held at +0.5 to +0.8 V in the fast range by a stacked PMOS pull-up.
     - Shifter block bench: each switch's average current and the charge-up after onset in
       both ranges.
     - Met. A small diode now clamps the floating plate p1 in the fast range, and S1 carries 0.03 nA at the fast corner with a 600 mV carrier (it carried 27 nA in the first cut). rg sits at 0.30 to 0.49 V in the fast range, below the planned 0.5 V, and the switches still stay off (shifter block bench).
   * - 6
     - The model's shift error divides by a shift that crosses zero.
     - blocker for model_shift
     - Shift is rf's mean minus the node's mean, compared at 400 and 600 mV, every compared
       shift kept at 100 mV or more.
     - tests/test_shift.py (equal means, zero crossing). The model bench is not built yet.
     - Met for the extractor (tests/test_shift.py, equal means and a shift through zero). The model bench is not built.
   * - 7
     - Trim range too small for the offset sigma of a small pair and weak-inversion sinks.
     - major
     - Pair at least 0.5 um wide, folded and hysteresis NMOS of 60 um2 or more, LSB 3 mV or
       less.
     - trim bench prints offset_raw_mv per sample. README gives its sigma.
     - Partly met. The 30 samples give an untrimmed sigma of 6.4 mV (mean -4.5 mV, -15.5 to +7.3 mV) against the 5 mV plan. Every sample trims to within -3.5 to +3.5 mV, worst of three conditions with one code (clean-clone run of commit 8b9c7a7).
   * - 8
     - Bias start-up not budgeted. The first good bit then ends 1.6 to 2 us after onset.
     - major
     - Bias within 10 % 0.3 us after vdd reaches 1.0 V, start-up branch on until half current.
     - bias bench with every mirror gate loaded. startup bench prints bias_ready_us.
     - Met on the bias bench with the top level as load: start_us at most 0.863 us over the three ramps and corners (`signoff sim signoff/lasdemod.toml bias`, commit 93705c3). The 0.3 us plan is missed at every corner.
   * - 9
     - The onset step of env (about 0.6 V) leaves a negative margin at bit 3.
     - major
     - Unmodulated lead-in in the chain benches. The startup row has seven bits to settle.
     - startup bench at the slow corner (first_bit_us). Reference block bench (residual at
       bits 3 and 5 after a 0.6 V step).
     - Met with little to spare: first_bit_us is 1.494 us at the slow corner against 1.5 us. The reference residual after a 0.6 V step is 28.6 mV at bit 3 and 3.7 mV at bit 5 at the slow corner.
   * - 10
     - Crowbar current of an inv_1-sized first buffer stage driven by a slow edge.
     - minor
     - Minimum-size first stage, sharp slicer edge.
     - chain_fast at typical prints supply_ua.
     - Met. supply_ua is 1.54 uA at typical in chain_fast and 1.70 uA on constant data. The first buffer stage has a long channel, and the slicer's hold inverter is starved to one bias unit on each side.
   * - 11
     - A diode clamp cannot both charge within 100 ns and droop only 5 mV over a run.
     - major
     - Clamp time constant about 1 us (fast) and 3 us (slow), 10 to 12 mV droop, lead-in.
     - Shifter block bench prints sh's mean after onset (residual at 100 ns and at bit 3,
       slope). chain_fast margin_mv at the slow corner.
     - Met in the chain with a thin margin: margin_mv is 7.8 mV at the slow corner. sh's mean is 8.0 mV short at bit 3 at typical and 15.7 mV at the slow corner, drifting at -24 and -33 mV/us (shifter block bench, 1.5 us lead-in).
   * - 12
     - Diodes across Rr conduct during data at the fast corner and cost margin.
     - major
     - Diodes removed. Onset handled by the lead-in.
     - startup bench at the slow corner. Reference block bench at the slow and fast corners.
     - Diodes across Rr are not fitted. Reference residuals at the slow and fast corners are in finding 4's bench.
   * - 13
     - v1's shift falls below 100 mV at the slow corner.
     - major
     - Both tops at 0.18 V or less at typical, leakage below half the compensation current.
     - Shifter block bench at the slow and fast corners, 400 and 600 mV: every shift and each
       diode's reverse current.
     - Met on the shifter block bench with Ic1 at 5 nA: v1 and sh shift by 102 and 114 mV at the slow corner. Open in the chain: chain_fast at the slow corner gives sh_shift_mv of 59 mV at the end of the lead-in, and the cause of the difference is not found. First cut: the shift of v1 was 95 mV at the slow corner with 400 mV. At 600 mV the shifts are 277 mV (v1) and 306 mV (sh) at the slow corner and 385 and 419 mV at the fast corner. Leakage is 0.27 (D1) and 0.25 (D2) of the compensation current at the fast corner.
   * - 14
     - env falls below the slicer window at the fast corner and at 600 mV.
     - major
     - env high-chip level +0.15 to +0.25 V at typical. Slicer window -0.25 to +0.6 V.
     - Shifter block bench (env levels at both corners and amplitudes). Slicer block bench at
       the fast corner with a -0.2 V input.
     - Open. env's high-chip level is 0.16 V at typical and 0.10 V at the fast corner with 400 mV, and it floors near +0.05 V at 600 mV, where its chip swing shrinks to 14 mV at the fast corner (shifter block bench). The slicer shows 21 to 38 mV of offset and little hysteresis with both inputs at -0.25 V (slicer block bench).
   * - 15
     - Rr's current rule excludes 0.5 to 1 MOhm. Release 43 ns against 40 ns.
     - minor
     - If of 400 nA, Rr of 1 to 1.5 MOhm at minimum width.
     - chain_fast prints release_ns at the slow corner.
     - Open. With Rr split into eight segments the shifter block bench gives a release of 28 ns at the slow corner, but chain_fast's release_ns is 46.8 ns there, against 40 ns.

Findings from the first cut
---------------------------

The first simulations showed faults that the review had not found. They are listed in the same
form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 16
     - With Mf's n-well at vdd the follower's gain is about 1/n, so env swings about 85 to 100 mV
       per chip, not 150 mV.
     - major
     - Mf's n-well on env was tried and cut the swing further (88 to 64 mV), because the gate-to-well
       capacitance couples the carrier onto env. The margin is now won from env's capacitance and
       the reference instead.
     - chain_fast prints margin_mv. Shifter block bench prints env's chip levels.
     - Open for the swing (93 mV at typical), met for the margin (finding 21).
   * - 17
     - The slicer's delay at 20 mV overdrive (100 ns and more) exceeds a 100 ns chip, so single
       chips were missed while margin_mv was positive.
     - blocker
     - Smaller input pair, one-to-one output sinks, lighter hysteresis, long-channel inverters on
       cmp.
     - chain_fast at typical (errors). Slicer block bench (delay).
     - Met in the chain at every corner. With a fair bench (both delays from 20 mV past the other trip point) the delay at 20 mV is 75 / 70 ns at typical and 89 / 86 ns at the slow corner, against 20 ns in the plan. Six tail units gave 69 ns at the slow corner, but one trim sample chattered, so the tail stays at four units.
   * - 18
     - The rectifier diodes with their n-wells at vdd leave rg at -0.1 V in the slow range.
     - major
     - The wells of Da and Db sit on range, at vss in the slow range and at vdd in the fast range,
       and a PMOS from the return node to rg shorts the pump in the fast range.
     - shifter_slow block bench prints rg (-0.21 V at typical after 1.6 us).
     - Fixed for the rule: the diodes' n-wells now sit on range, at vss in the slow range and at vdd
       in the fast range. rg reaches -0.22 V at typical and only -0.04 V at the slow corner 1.6 us
       after onset, and the slow range still decides with margin.
   * - 19
     - One cascode on vcp leaves up to 1.85 V across it at 1.3 V and a 600 mV carrier.
     - major
     - A second cascode with its gate at vss under each compensation source.
     - Row device_stress (stress bench at the fast corner).
     - Met. The worst gate, drain or source pair of any device is 1.32 V at the fast corner with a 600 mV carrier.

Review of the first cut
-----------------------

The first cut was read at a review with its netlists, benches and chain waveforms. Its findings
continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 20
     - Isolated low chips at out are 52 to 74 ns long, because env releases on If alone and the
       slicer rises slower than it falls. Half-bit means still decode them, a decoder that samples
       each chip does not.
     - blocker
     - The counter requires both chips of every counted bit at a valid level (below 0.3 or above
       0.7 of vdd) through their middle half after one common latency. env's edges and the
       slicer's delays are made nearly symmetric.
     - tests/test_manchester.py (late chip, 80 ns chips, unequal chips in both orders).
       chain_fast, chain_slow, chain_constant and both start-up benches print errors and
       min_chip_ns.
     - Met. chain_fast has zero errors at every corner with min_chip_ns of 58.8 / 55.6 / 59.6 ns at typical / slow / fast, and chain_slow has zero errors with 476 / 511 / 481 ns chips (clean-clone run of commit 8b9c7a7). The rise and fall delays of the slicer now differ by 5 ns or less.
   * - 21
     - margin_mv is 7.8 mV (fast range) and 4.2 mV (slow range) at the slow corner, less than a
       trimmed offset of 4 mV plus the half hysteresis. Part of it is clamp drift when data starts
       after the lead-in.
     - major
     - margin_mv at least 12 mV at every corner in both ranges, as project rows.
     - Rows margin_fast and margin_slow.
     - Met. margin_mv is 26.3 / 22.0 / 23.2 mV in chain_fast and 24.8 / 28.1 / 16.1 mV in chain_slow at typical / slow / fast (clean-clone run of commit 8b9c7a7).
   * - 22
     - Constant data has more chip edges than the bench pattern, and each costs crowbar current.
       All ones drew about 2.13 uA at typical, and the bias start-up branch drew 110 nA for ever.
     - major
     - Current-limited inverters on cmp, a start-up branch that turns off, and a chain run on
       constant data.
     - Rows supply_constant and constant_errors (chain_constant at typical).
     - Met. chain_constant gives zero errors at 1.70 uA at typical (clean-clone run of commit 8b9c7a7). The start-up feeder turns off. A starved buffer saved 23 fC a cycle but cost the start-up row a chip, so the buffer is unchanged.
   * - 23
     - At 600 mV the chain makes errors at the fast corner, env pins to its floor, and D1, D2 and Mf
       see about 1.75 V near 1 V at the port.
     - major
     - Zero errors from 400 to 600 mV at every corner, no device above 1.5 V at 600 mV.
     - make range (doc/range.md). Row max_stress.
     - Partly met. No device sees more than 1.32 V across gate, drain or source at the fast corner with a 600 mV carrier (device_stress). The chain at 600 mV has not been run (make range), and env still floors near +0.05 V there, so this stays open.
   * - 24
     - In the slow range, with Ha off, ah floats to 0.91 V at the fast corner while a swings to
       -0.63 V, so Hb sees 1.54 V.
     - major
     - Hold device and its gate at vss in the slow range, or another topology.
     - Row max_stress.
     - Fixed. Ha and Hb are removed, and device_stress gives 1.32 V at most in both ranges.
   * - 25
     - With the supply settled before onset, env, ref and the off range plate start from their idle
       levels, and the first correct bit came later than 1.5 us at the slow corner.
     - major
     - The start-up row is shown both with the carrier at the end of the ramp and with the circuit
       settled.
     - Rows startup and startup_settled at the slow corner.
     - Fixed on the schematic. With five tail units in the slicer, startup gives 1.470 us and startup_settled 1.269 us at the slow corner (`signoff run signoff/lasdemod.toml` on a clone of commit 4d475ec, schematic). Four units with trapezoidal integration gave 2.277 us, and six units broke one trim sample.
   * - 26
     - The port bench's operating point converged only through ngspice's transient fallback.
     - minor
     - The operating point is taken from 40 us of idle supply after a ramp (`optran`), shown to
       equal a long transient.
     - port bench at every corner. make settle.
     - Fixed. The port bench tries Newton iteration first and falls back to 40 us of idle supply. signoff still notes the fallback at the slow corner, and make settle shows that the fallback's state equals a 40 us transient within 0.02 mV.
   * - 27
     - The CPU time of CI was estimated at 226 CPU minutes. Measured, it was 104.
     - none
     - make check is kept at or below 200 CPU minutes.
     - The README states the CPU time of the last clean-clone run.
     - Exceeded. The clean-clone run of commit 8b9c7a7 took 296 CPU minutes (255 for commit 0c89f8a), over the 200 that a 2-core machine allows, and is listed as open.
   * - 28
     - Untrimmed sigma 8.4 mV against a trim range of about +-20 mV, and the code is chosen again at
       each condition, so its drift over temperature is never seen.
     - major
     - Sigma 5 mV or less (or 4 sigma of range with a code to spare), LSB 3 mV or less. The code is
       chosen once at 27 C and 1.2 V and held at 0 C, 1.1 V and 70 C, 1.3 V.
     - trim bench (offset_raw_mv, worst offset_trimmed_mv over the three conditions).
     - Partly met. The code is chosen once and held over the three conditions, and all 30 samples trim within +-3.5 mV (clean-clone run of commit 8b9c7a7). Sigma is 6.4 mV, over the 5 mV plan, and the range still covers every sample.
   * - 29
     - Another 12-bit pattern failed at the slow corner, because ref wanders with the data when
       Rr Cr is near two chips and the margin is thin.
     - major
     - The margin rows of finding 21, and a pseudo-random pattern run outside CI.
     - make range (doc/range.md), pseudo-random data at the slow corner in both ranges.
     - Open. make range is written but has not been run on this revision.

A further review of the plan
----------------------------

These cases were found by reading the plan and the specification again, without simulation.
Each was checked against the design as it now stands.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 30
     - An output whose low chips are 10 ns glitches decodes without error by half-bit means, while
       a decoder that samples each chip loses the data.
     - blocker
     - The counter of finding 20.
     - tests/test_manchester.py (a chip low for its last 10 ns is an error).
     - Fixed, as finding 20.
   * - 31
     - With the carrier stopped in the slow range, env and ref charge towards 1.3 V while rg stays
       near -0.4 V, so the PMOS switch of the extra Cr sees 1.7 V or more.
     - major
     - The extra Cr hangs on ref, and its switch sits between its other plate and vdd, driven by
       range logic levels. rg serves only the clamp switches.
     - Row max_stress (carrier on, stopped and restarted, both ranges).
     - Fixed. Cx hangs on ref and its switch sees logic levels. device_stress passes at 1.32 V.
   * - 32
     - The trim search drove env and ref directly, which a tester cannot do: with a steady carrier
       ref equals env.
     - major
     - The search steps the input ahead of the real reference, and one sample is trimmed through
       rf and out on the whole chip.
     - trim bench (through lasdemod_ref). make trim-rf.
     - Still open and listed. Stepping env through the real reference failed, because ref follows a step within about 1 us while the slicer needs more than 75 ns near its threshold. make trim-rf is not built.
   * - 33
     - The trim code was chosen afresh at every corner, so the drift of Itrim/gm over temperature
       (about 14 % from 27 C to 70 C) was never measured.
     - major
     - As finding 28.
     - trim bench.
     - Fixed. The trim chooses the code at 27 C and 1.2 V and prints the worst offset over the three conditions.
   * - 34
     - The start-up bench applies the carrier before env and ref reach their idle level, so it
       misses the slower start of a settled circuit.
     - major
     - A second start-up run from a settled circuit.
     - Row startup_settled.
     - Fixed on the schematic, as finding 25 (1.269 us at the slow corner).
   * - 35
     - In the fast range the open ground return lets the rectifier pump its return node to about
       1.7 V, beyond 1.5 V across the return NMOS.
     - major
     - A PMOS between rg and the return node shorts the pump in the fast range.
     - Row max_stress in the fast range at 600 mV.
     - Fixed. Ps closes the pump onto rg, g peaks at 0.51 V (shifter_stress block bench) and device_stress passes.

Found in the second revision
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 36
     - Halving the 20 ps step raises the carrier at the port from 337 to 395 mV at typical. Gear
       integration at twenty points a period damps the Q = 10 antenna tank, so the chain rows are
       judged at a carrier about 15 % below the one that the bench sets. (Found by the step check.)
     - major
     - Every bench integrates with the trapezoidal rule, which does not damp the tank.
     - make step (doc/step.md).
     - Partly fixed. At typical the carrier is 402 mV with 20 ps and 396 mV with 10 ps, margin_mv moves by 1.3 % and sh_shift_mv by 3.3 %, so the 2 % check still fails on the shift (frequency warping of the trapezoidal rule, about 0.75 % of detuning at 20 ps). Listed as step_check.
   * - 37
     - At trim code 1111 cmp creeps from 0.05 to 0.5 V over 16 mV of input and rings once before it
       switches (trim sample 1, coarse 4 mV staircase). The trim current into one branch is then
       large against the hysteresis current. A part whose offset needs an end code may chatter.
     - major
     - None in the circuit yet. The trim takes its direction at codes 0100 and 1100, and the 30
       samples choose codes 0010 to 1011.
     - trim bench (its log prints every run).
     - Open, listed as slicer_end_codes.
   * - 38
     - The slicer's hysteresis spreads from 0.5 to 6.5 mV over the 30 samples (sample 25 gives 0.5 mV
       at 70 C and 1.3 V). The steering devices HA and HB are 0.3 by 0.13 um, so their mismatch
       sets the hysteresis.
     - minor
     - None yet. Larger steering devices, checked on the trim's hysteresis figure.
     - trim bench (hysteresis_mv, the smallest over the three conditions).
     - Open, listed as slicer_hysteresis.
   * - 39
     - With both blocks drawn, chain_fast misses 6 to 7 bits at every corner and the start-up rows
       find no error-free tail. The extracted slicer carries 39 fF on cmp, 27 fF on mirror, 25 fF on
       hold and 19 fF on a and b, against 1 to 3 fF of estimated wire load, so it is too slow for
       single 100 ns chips. The slow range still decodes without errors.
     - blocker
     - None yet. cmp sets the delay (39 fF alone takes it from 68 to 179 ns at the slow corner),
       and keeping mirror and hold off its tracks gave only 202 ns, so the output stage and hold
       inverter are to be drawn as one cluster with cmp within a few fF of its schematic load. More
       output current would break the supply row.
     - chain_fast, chain_constant, startup and startup_settled on the extracted netlists.
     - Open, listed as pending rows of the chain configuration.


Found in the review of the drawn core
-------------------------------------

The drawn shifter and slicer and the revised plan were reviewed again, with the extracted slicer
netlist and a clean-clone CI run of commit 1a5c918. Findings 40, 41, 43 and 45 to 49 concern the
slicer's circuit and layout, the bias restart and the margin row. The redesigned slicer (a folded
cascode with an in-cell port stage, redrawn by the layout rule) and the bias re-arm are built, and
what they still miss stays in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - 40
     - The drawn slicer routes cmp beside mirror and hold, which swing against it, and across
       static trunks: 38.7 fF on cmp, 26.8 on mirror, 25.1 on hold and 19 on a and b, so chain_fast
       loses 6 to 7 single chips at every corner on the extracted netlists.
     - blocker
     - The signal path drawn as one cluster, with cmp, mirror and hold as short local stubs and
       cmp's port at the output stage on the cell's edge. Extracted budgets: cmp 8 fF, mirror and
       hold 6 fF, a and b 12 fF.
     - A make target that prints each net's extracted capacitance beside its schematic device
       capacitance. The chain rows on the extracted netlists.
     - Met for the chain, partly met for the budgets. On the redrawn slicer chain_fast decodes
       every bit at every corner with 27.2, 24.3 and 22.9 mV of margin, chain_constant decodes
       every bit at typical, and startup gives 1.461 us at the slow corner (`signoff sim
       signoff/lasdemod.toml` at each corner, extracted, circuits of commit 3102a03). cmp
       carries 4.8 fF in all, but mirror 7.6, hold 7.1 and a and b about 30 fF (make
       capacitance, doc/capacitance.md). Listed as slicer_node_capacitance.
   * - 41
     - The slicer takes 70 to 89 ns at 20 mV of overdrive on the schematic, against 20 ns in the
       plan, so nothing is left for the drawn wiring.
     - major
     - A decision stage whose slewing node is small and local, and an in-cell port stage with a
       fast edge at bounded current.
     - Slicer block bench (both delays at 20 mV), chain_fast min_chip_ns.
     - Partly met. The delay at 20 mV is 37.0 ns at the slow corner on the schematic (40 ns
       budget) and 68.4 ns extracted (50 ns budget), and min_chip_ns is 86.9, 89.4 and 84.7 ns
       in chain_fast at typical, slow and fast, extracted (circuits of commit 3102a03). The
       slicer current is 635 nA at typical. Listed as slicer_delay.
   * - 42
     - Rr Cr is about 1.7 chips in the fast range, so ref wanders by about 40 mV with the data and
       the margin depends on the pattern.
     - major
     - The model computes ref's wander for any pattern and the worst margin over a 127-bit
       pseudo-random pattern at every corner. The reference is revised only if that falls below
       12 mV.
     - make model (doc/model.md), against chain_fast's and chain_slow's margin_mv.
     - Met in the model, which alone covers it. The worst 127-bit distance of env from ref is
       22.9, 26.2 and 15.9 mV in the fast range and 20.9, 24.4 and 14.4 mV in the slow range at
       typical, slow and fast (make model on commit ed2a2ae, doc/model.md), so the reference stays
       as built. The model gives less margin than chain_fast and chain_slow at 7 of 9 compared
       points, so this figure is on the safe side where they disagree.
   * - 43
     - Once the start-up feeder has turned itself off, a core knocked to zero at a steady supply
       restarts only through leakage (10.9 us at typical, not within 30 us at the slow corner).
     - major
     - A start-up that senses the core's current and engages again below about half of it.
     - The bias bench forces the core to zero and prints restart_us (a 1 us row).
     - Met on the schematic bias. A re-arm compares a fixed long PMOS with half a unit and runs
       the feeder again, and while it runs a replica of vbp's diode and sink holds the line.
       With the top level as load, restart_us is 0.741, 0.891 and 0.902 us at typical, slow and
       fast against the 1 us row bias_restart (`signoff sim signoff/lasdemod.toml bias`, commit
       93705c3). At the six crossings it takes 0.69 to 1.32 us (listed under
       crossing_bias_startup).
   * - 44
     - CI is at the edge of a 2-core machine: 209 CPU minutes for commit 1a5c918, with the model
       bench and its fault still to come.
     - major
     - Each bench runs only as long as its figures need: the port bench's carrier window closes
       0.2 us after onset, and the trim measures windows around predicted trip points and fewer
       codes a sample.
     - The README's CPU table from a clean-clone run.
     - Open. The port bench takes 5.7 CPU minutes in both configurations, the trims 15.7 for 60
       samples and the model's fault 0.7, but the clean-clone run of commit c7a0ec8 took 345 CPU
       minutes in all, because its chain runs took 259 on this machine against 132 in the
       review's run. Listed as ci_cpu.
   * - 45
     - The hysteresis is set by the mismatch of small steering devices (0.5 to 6 mV over the
       samples), and at code 1111 cmp creeps and rings.
     - minor
     - Hysteresis from a ratio of matched sources of at least 1 um2 each, scaled with the trim
       range.
     - The trim bench's hysteresis over the samples and a run at each end code.
     - Met. A source of 0.35 by 8 um is switched fully into the winning branch, so the half
       hysteresis is 2.5 to 4.4 mV at codes 0000 and 1111, where cmp crosses mid-supply exactly
       twice over the triangle at every corner (slicer block bench, schematic, commit 4eb34ff),
       and 2.25 to 3.25 mV over the 30 extracted trim samples (clean-clone run of commit 4eb34ff).
   * - 46
     - The trim drives env and ref directly, which a tester cannot do.
     - major
     - The procedure also works through rf and out (make trim-rf, three samples, outside CI).
     - make trim-rf.
     - Built, not yet shown. make trim-rf runs the pin trim and a search through rf and out
       in one session on one mismatch draw. On the schematic at typical (commit 9960e49) sample
       2 chose code 0111 both ways, samples 1 and 3 stopped on a halt fault that is fixed but
       not rerun, and sample 3 was heading for a lower code than the pins chose
       (doc/trim_rf.md). Listed as trim_through_pins.
   * - 47
     - A current-limited inverter as the port stage gives a slow port edge, and the buffer's
       crowbar then lifts supply_constant over 2 uA.
     - major
     - A port stage with a fast edge at bounded current. Port edge 3 ns at the slow corner, port
       stage and buffer 100 nA on constant data.
     - chain_constant on the extracted slicer, slicer block bench (port edge).
     - Open. The port stage is a minimum unstarved inverter that cmp's kick carries through
       its threshold. Its edge is 3.59 ns at the slow corner on the schematic and 7.85 ns
       extracted, and the port stage and buffer draw 324 nA on toggling data at typical on the
       schematic, 100 nA of it in the buffer (slicer block bench, commit 4eb34ff; slicer bench
       in signoff/lasdemod_slicer.toml, clean-clone run of commit 4eb34ff). Listed as port_edge
       and port_buffer_current.
   * - 48
     - The 12 mV margin no longer covers a quarter-chip decision with a 35 to 45 ns slicer, because
       the spread of delays counts against one common latency.
     - major
     - A delay-spread budget, margin_fast raised to 20 mV, chain_fast at the slow and fast corners
       one trim code either side of 1000 (make range).
     - Row margin_fast, slicer block bench, make range.
     - Built. margin_fast is 20 mV, the slicer bench prints delay_spread_ns, and make range
       runs chain_fast one code either side of 1000. The spread is 54.6 to 56.6 ns on the
       schematic (commit 4eb34ff), against 25 ns, so the budget is missed (listed as
       slicer_spread).
   * - 49
     - The slicer budgets cannot all be met with a cross-coupled load on a and b.
     - major
     - A folded cascode whose fold sinks sit on a static bias line, with gain and regeneration at
       cmp. Budgets on the delays and the untrimmed sigma.
     - Slicer block bench, trim bench.
     - Built. The slicer is a folded cascode with its fold sinks on vbn, gain at cmp and an
       in-cell port stage. Its delay at 20 mV is 36.8 ns at the slow corner on the schematic
       (slicer block bench, commit 4eb34ff) and 67.6 ns extracted, against 40 and 50 ns. The
       untrimmed sigma is 4.67 mV over the 30 schematic samples, and the LSB is 1.6 to 2.9 mV
       (trim bench and slicer block bench, schematic, commit 59dc7d9).
   * - 50
     - Stage 1's clamp time constant is about 4 us, so a short model bench compared with a settled
       model fails at the slow corner by about 33 %.
     - major
     - The model integrates each clamp in time from onset under the bench's own envelope and is
       compared at 1.5 and 2.5 us after onset, at 400 and 600 mV, in the fast range.
     - The model bench at every corner (model_shift).
     - Met. model_shift is 2.50, 3.08 and 2.05 % at typical, slow and fast (`signoff sim
       signoff/lasdemod.toml model` on commit 52adfc2), and the same figures in the clean-clone
       run of commit c7a0ec8.
   * - 51
     - The CPU plan does not close, and a trim through rf in CI would cost about 600 CPU minutes.
     - major
     - A CPU allocation per bench. The CI trim stays at the slicer's pins, and make trim-rf runs
       outside CI.
     - The README's CPU table from a clean-clone run.
     - Open. Measured against the allocation in the clean-clone run of commit c7a0ec8: chain runs
       259 (130), model bench and its fault 24.4 (18), port 5.7 (6), stress 24.0 (10), the two
       trims 15.7 (12), bias and its fault 17.9 (10), in CPU minutes. make trim-rf is built
       outside CI and took 25 to 39 CPU minutes a sample on the schematic. Listed as ci_cpu and
       trim_through_pins.
   * - 52
     - ff with wcs passives, 1.3 V, 70 C, pattern 100001011100: one bit lost.
     - major
     - Narrower hysteresis source. More fold current would cost the supply limit.
     - Row crossing_errors in signoff/lasdemod_crossing.toml.
     - Met: 0 errors, min_chip_ns 56.9 (commit 4eb34ff). Listed as slicer_spread.
   * - 53
     - Bias bench loaded vbp with a third of the top level's gate: start 1.96 us, restart 2.48 us.
     - major
     - Four-unit vbp line; fold sinks on a line.
     - Bias bench, top level as load.
     - Met: 0.86 and 0.90 us worst.
