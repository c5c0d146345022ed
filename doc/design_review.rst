Design review
=============

The plan of the mixer was reviewed before any circuit was drawn, by reading the kit's model cards and by
arithmetic. Each finding below names its failing case, its severity, the fix taken, and the bench or run that
covers it. Rows whose covering run belongs to a later step say so; they stay listed in ``signoff/pending``
until that run exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The limiters load the bridges, so the loaded network gives an I/Q phase of 80 to 83 degrees and P2/P4
       amplitudes 6 dB apart.
     - high
     - Emitter followers at the limiter inputs (about 5 fF each), on-chip 100 ohm LO termination, bridges near
       2 kohm with each capacitor tuned with its follower load, buffer at about 0.75 mA a side.
     - ``benches/blocks/lophase_ac.sp`` at 1.20, 1.22 and 1.24 GHz with the real limiter inputs, then the
       ``top`` and ``phase`` benches.
   * - R2
     - The tail trim may have no reach over the baseband IM2, so ``make trim`` prints eight values inside the
       bench's resolution.
     - high
     - The first cut measures how the untrimmed IM2 divides among Gm, quartets, limiters and loads on mismatch
       samples, and how far codes 0 and 7 move it. A lever follows if the reach is short.
     - ``make trim SEED=N`` and the IM2 budget in ``doc/notes/im2-budget.md``. On three seeds the whole code
       range moves the shift by 2 to 22 uV against untrimmed shifts spread over 42 uV, so the reach is short
       and the lever is still to come.
   * - R3
     - The kit's 10% area draw per npn13G2 gives a single Gm pair 7.7 mV of offset, which needs 15% of tail
       imbalance against the DAC's 7%.
     - high
     - Each Gm device is built from 8 separate instances and each quartet position from 4 instances of Nx 2,
       never ``m=``.
     - ``benches/blocks/core_gm_offset.py``, a DC mismatch run of ``mixcore`` over 30 seeds, summarised in
       ``doc/notes/gm-offset.md`` (all 30 nulls inside the range, sigma 2.5%); the ``iip2`` bench prints the
       chosen code.
   * - R4
     - The IIP2 bench cannot resolve a 24 uV shift on 2 V outputs with the default tolerances, and separate
       tone-on and tone-off runs take different time steps.
     - high
     - Tight tolerances, tone off and on as segments of one run, means over whole beat periods.
     - Every ``iip2`` run checks its floor (a -60 dBm tone) and its slope (-27 against -30 dBm) and fails
       otherwise. At reltol 1e-5 the floor passes everywhere, but the slope check misses in 8 of the 9 corner and
       sample points of the CI run (3.9 to 7.2 dB), so the row stays open.
   * - R5
     - The CI time budget does not hold with an eight-code search and separate runs per tone.
     - high
     - Two-code search with interpolation and one confirmation, tone segments in one run, a 10 MHz IF for
       ``phase``, short fit windows.
     - The CPU time of one whole ``signoff run``, recorded in the README with the run that made it. The CI
       run took 471 CPU-minutes, mostly the ``iip2`` bench at reltol 1e-5, so it exceeds the 180 CPU-minute
       ceiling (``doc/notes/bench-cpu-budget.md``); no corner or sample was dropped.
   * - R6
     - A single-ended ATEST reading trims to the wrong code, because the tail sinks move the output common
       mode by about as much as the differential IM2.
     - high
     - RC low-pass and a follower on each of the four outputs, a 4:1 mux with a SIDE pin, and a tester
       procedure that takes the shift of P minus N.
     - The ``testbuf`` block bench now; the tester procedure through ATEST with the sequencer follows with the
       datasheet.
   * - R7
     - Two planted faults of the plan would not fail their rows (a wide tail reference lowers the current, and
       the 33.75 and 56.25 degree capacitors are equal).
     - medium
     - Plant the exchange of the 33.75 and 56.25 degree bridge resistors and the exchange of P2 and P4 at the Q
       quartet.
     - The faults check of ``signoff run``: ``tests/faults/bridge_resistors_swapped.patch`` and
       ``tests/faults/q_quartet_p2_p4.patch`` each fail ``function_tt``.
   * - R8
     - With VCC up and VDDL at 0 V the level shifter latches keep whatever the ramp left, so the test buffer
       can come up on and the DAC codes are undefined.
     - medium
     - Each level shifter has a defined default without VDDL: test buffer off, mux open, DAC at code 4.
     - ``benches/blocks/trimdac_dc.sp`` and ``benches/blocks/testbuf_dc.sp`` from both starting states
       (ATEST leakage under 1 nA after 60 us), and the VDDL segment of the ``stress`` bench, where the supply
       current with VDDL at 0 V equals the normal one (13.118 against 13.119 mA at tt).
   * - R9
     - A lost or extra strobe latches a code 2% away from the intended one without any check.
     - medium
     - The TCODE output shows the code under test, and the tester checks it before it latches.
     - The ``seq`` bench in Icarus, in the next step.
   * - R10
     - The quartet VCE peaks 30 to 40 mV under 1.5 V at 2.7 V, 85 C, rppd at -10% and two -20 dBm tones.
     - medium
     - LO_CM rises about 0.5 V per volt of VCC.
     - The ``stress`` bench at every corner; the extracted core follows in the next step.
   * - R11
     - The quartets' emitter-resistance mismatch makes IM2 near +33 dBm at one sigma that the tail code
       cannot reach.
     - high
     - Each quartet position from 4 instances of Nx 2, a large LO swing at the quartet bases, and an IM2 budget
       for each mechanism with what one code step moves.
     - The IM2 budget of ``hmix/budget.py``, with mismatch switched on for one group of devices at a time on
       three seeds, in ``doc/notes/im2-budget.md``, and ``make trim`` on the same seeds.

The first cut added one element that the plan did not have. Each limiter sets its load common mode with a
VBE multiplier that takes its current only from the lower halves of the load resistors, so it is a
self-biased reference. It has no stable state without current, because the loads pull the node up from
VCC whenever the multiplier is off. The ``stress`` bench sweeps VCC from 0 V to the corner's supply in DC
steps and then runs its transient from the operating point at every corner; a transient start-up from all
nodes at 0 V has not been run yet, and stays listed in ``signoff/pending``.
