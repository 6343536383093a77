Design review
=============

The plan was reviewed before any circuit was simulated, in two rounds. Each finding below is a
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
     - Met in the chain: chain_fast has no errors at every corner and startup gives 1.494 us at the slow corner. Clamp tops at typical are 0.21 V (v1) and 0.16 V (sh). The slicer keeps only 0.14 V across its tail at the slow corner (slicer block bench), so that part is open.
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
     - Partly met. In the fast range rg sits at 0.43 to 0.48 V and S1 carries 0.8 nA at typical, but 23 nA (typical) and 27 nA (fast corner) with a 600 mV carrier, because the slow-range plates float and drain through S1 for tens of microseconds. Open.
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
     - Partly met. The trim bench's 30 samples give an untrimmed sigma of 8.4 mV (mean -4.5 mV) against the 5 mV plan, because the fold diodes were shortened for speed. Every sample still lies within the trim range and trims to +-1.75 mV.
   * - 8
     - Bias start-up not budgeted. The first good bit then ends 1.6 to 2 us after onset.
     - major
     - Bias within 10 % 0.3 us after vdd reaches 1.0 V, start-up branch on until half current.
     - bias bench with every mirror gate loaded. startup bench prints bias_ready_us.
     - Met on the bias bench: start_us at most 0.59 us over the three ramps and corners, with the chain's mirror load. The 0.3 us plan is missed at the slow corner (0.51 us).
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
     - Met. supply_ua is 1.87 uA at typical in chain_fast. The first buffer stage has a long channel, and the slicer's hold inverter too.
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
     - Open. The shift of v1 is 95 mV at the slow corner with 400 mV, under the 100 mV floor. At 600 mV the shifts are 277 mV (v1) and 306 mV (sh) at the slow corner and 385 and 419 mV at the fast corner. Leakage is 0.27 (D1) and 0.25 (D2) of the compensation current at the fast corner.
   * - 14
     - env falls below the slicer window at the fast corner and at 600 mV.
     - major
     - env high-chip level +0.15 to +0.25 V at typical. Slicer window -0.25 to +0.6 V.
     - Shifter block bench (env levels at both corners and amplitudes). Slicer block bench at
       the fast corner with a -0.2 V input.
     - Open. env's high-chip level is 0.16 V at typical and 0.10 V at the fast corner with 400 mV, and it floors near +0.03 V at 600 mV, where its chip swing shrinks to 23 mV at the fast corner. The present slicer loses its hysteresis with both inputs at -0.25 V, and at the fast corner with a -0.2 V input it shows 20 mV of offset and no hysteresis (slicer block bench).
   * - 15
     - Rr's current rule excludes 0.5 to 1 MOhm. Release 43 ns against 40 ns.
     - minor
     - If of 400 nA, Rr of 1 to 1.5 MOhm at minimum width.
     - chain_fast prints release_ns at the slow corner.
     - Open. release_ns is 57 ns at the slow corner, against 40 ns.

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
     - None yet. The slicer's hysteresis was reduced so that the smaller swing still decides.
     - chain_fast prints margin_mv. Shifter block bench prints env's chip levels.
     - Open
   * - 17
     - The slicer's delay at 20 mV overdrive (100 ns and more) exceeds a 100 ns chip, so single
       chips were missed while margin_mv was positive.
     - blocker
     - Smaller input pair, one-to-one output sinks, lighter hysteresis, long-channel inverters on
       cmp.
     - chain_fast at typical (errors). Slicer block bench (delay).
     - Met in the chain at every corner. The delay at 20 mV is still 101 ns (rise) at typical and 140 ns at the slow corner.
   * - 18
     - The rectifier diodes with their n-wells at vdd leave rg at -0.1 V in the slow range.
     - major
     - The wells of Da and Db are tied to the rectifier's ground return g, which is vss in the slow
       range and follows a in the fast range. This departs from the literal node-voltage rule.
     - shifter_slow block bench prints rg (-0.21 V at typical after 1.6 us).
     - Open: rg reaches only -0.21 V.
   * - 19
     - One cascode on vcp leaves up to 1.85 V across it at 1.3 V and a 600 mV carrier.
     - major
     - A second cascode with its gate at vss under each compensation source.
     - Not simulated. Checked by hand only.
     - Fixed in the netlist, not yet shown by a bench
