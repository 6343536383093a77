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
     - see below
   * - 2
     - Envelope release too slow on a loaded clamp node (83 to 285 ns against 30 ns).
     - blocker
     - env is the follower's source with 400 nA of pull-up. No carrier filter.
     - chain_fast prints release_ns and margin_mv at every corner.
     - see below
   * - 3
     - Capacitive division leaves 0.71 to 0.87 of the carrier on sh.
     - major
     - C2 at least ten times the shunt capacitance on sh.
     - Shifter block bench prints the carrier amplitude on v1 and sh. chain_fast prints
       margin_mv.
     - see below
   * - 4
     - An NMOS on the switched plate of Cr conducts below ground in the fast range.
     - major
     - The extra Cr hangs from ref through a PMOS switch, other plate at vss.
     - Reference block bench in both ranges. chain_fast at the fast corner.
     - see below
   * - 5
     - Range switches with their gate near vss conduct in the fast range.
     - major
     - rg is held at +0.5 to +0.8 V in the fast range by a stacked PMOS pull-up.
     - Shifter block bench: each switch's average current and the charge-up after onset in
       both ranges.
     - see below
   * - 6
     - The model's shift error divides by a shift that crosses zero.
     - blocker for model_shift
     - Shift is rf's mean minus the node's mean, compared at 400 and 600 mV, every compared
       shift kept at 100 mV or more.
     - tests/test_shift.py (equal means, zero crossing). The model bench is not built yet.
     - see below
   * - 7
     - Trim range too small for the offset sigma of a small pair and weak-inversion sinks.
     - major
     - Pair at least 0.5 um wide, folded and hysteresis NMOS of 60 um2 or more, LSB 3 mV or
       less.
     - trim bench prints offset_raw_mv per sample. README gives its sigma.
     - see below
   * - 8
     - Bias start-up not budgeted. The first good bit then ends 1.6 to 2 us after onset.
     - major
     - Bias within 10 % 0.3 us after vdd reaches 1.0 V, start-up branch on until half current.
     - bias bench with every mirror gate loaded. startup bench prints bias_ready_us.
     - see below
   * - 9
     - The onset step of env (about 0.6 V) leaves a negative margin at bit 3.
     - major
     - Unmodulated lead-in in the chain benches. The startup row has seven bits to settle.
     - startup bench at the slow corner (first_bit_us). Reference block bench (residual at
       bits 3 and 5 after a 0.6 V step).
     - see below
   * - 10
     - Crowbar current of an inv_1-sized first buffer stage driven by a slow edge.
     - minor
     - Minimum-size first stage, sharp slicer edge.
     - chain_fast at typical prints supply_ua.
     - see below
   * - 11
     - A diode clamp cannot both charge within 100 ns and droop only 5 mV over a run.
     - major
     - Clamp time constant about 1 us (fast) and 3 us (slow), 10 to 12 mV droop, lead-in.
     - Shifter block bench prints sh's mean after onset (residual at 100 ns and at bit 3,
       slope). chain_fast margin_mv at the slow corner.
     - see below
   * - 12
     - Diodes across Rr conduct during data at the fast corner and cost margin.
     - major
     - Diodes removed. Onset handled by the lead-in.
     - startup bench at the slow corner. Reference block bench at the slow and fast corners.
     - see below
   * - 13
     - v1's shift falls below 100 mV at the slow corner.
     - major
     - Both tops at 0.18 V or less at typical, leakage below half the compensation current.
     - Shifter block bench at the slow and fast corners, 400 and 600 mV: every shift and each
       diode's reverse current.
     - see below
   * - 14
     - env falls below the slicer window at the fast corner and at 600 mV.
     - major
     - env high-chip level +0.15 to +0.25 V at typical. Slicer window -0.25 to +0.6 V.
     - Shifter block bench (env levels at both corners and amplitudes). Slicer block bench at
       the fast corner with a -0.2 V input.
     - see below
   * - 15
     - Rr's current rule excludes 0.5 to 1 MOhm. Release 43 ns against 40 ns.
     - minor
     - If of 400 nA, Rr of 1 to 1.5 MOhm at minimum width.
     - chain_fast prints release_ns at the slow corner.
     - see below
