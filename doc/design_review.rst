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
     - Two-code search with interpolation and one confirmation, tone segments in one run, a 20 MHz IF for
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
     - The ``testbuf`` block bench, the ``atest`` bench at every corner, and one run of the tester procedure
       through ATEST on the transistors at tt, sample 1, with the sequencer in ``d_cosim`` (``make tester``,
       ``doc/notes/tester-procedure.md``). Its I sweep chose code 4 where the search at the pins chose 3,
       because the ATEST readings scatter by about a code step; listed in ``signoff/pending``. VCC and
       temperature were not stepped between its readings.
   * - R7
     - Two planted faults of the plan would not fail their rows (a wide tail reference lowers the current, and
       the 33.75 and 56.25 degree capacitors are equal).
     - medium
     - Plant the exchange of the 33.75 and 56.25 degree bridge resistors and the exchange of P2 and P4 at the Q
       quartet.
     - The faults check of ``signoff run``: ``tests/faults/bridge_resistors_swapped.patch`` and
       ``tests/faults/q_quartet_p2_p4.patch`` each fail the quadrature row of ``phase`` at tt, and the bridge
       fault also moves the model's fitted I/Q phase and fails ``model_quadrature_tt`` (65.5 deg in
       ``signoff sim`` on a patched copy of the working tree of commit 977284c).
   * - R8
     - With VCC up and VDDL at 0 V the level shifter latches keep whatever the ramp left, so the test buffer
       can come up on and the DAC codes are undefined.
     - medium
     - Each level shifter has a defined default without VDDL: test buffer off, mux open, DAC at code 4.
     - ``benches/blocks/trimdac_dc.sp`` and ``benches/blocks/testbuf_dc.sp`` from both starting states
       (ATEST leakage under 1 nA after 60 us), and the VDDL segment of the ``stress`` bench, where the supply
       current with VDDL at 0 V stays within 30 uA of the normal one (13.109 against 13.133 mA at tt, CI of
       commit 47001b2). Each of the DAC's four-unit shifter pull-ups draws 8 uA while its pull-down conducts.
   * - R9
     - A lost or extra strobe latches a code 2% away from the intended one without any check.
     - medium
     - The TCODE output shows the code under test, and the tester checks it before it latches.
     - The ``seq`` bench in Icarus (``doc/notes/seq-bench.md``): a strobe inside the rising edge of TEST and
       one extra strobe edge, each found through TCODE by the testbench's tester model, which still latches
       the intended code; the planted fault ``tests/faults/seq_i_not_held.patch`` fails ``logic_bench``.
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
   * - R12
     - The IIP2 bench took its untoned reference from an earlier segment of the same run with adaptive steps,
       so the drift of the IP and the step differences entered the shift, and its slope check failed in 8 of
       9 points.
     - high
     - Each toned run is paired with an untoned run of the same deck on one fixed 10 ps grid (trtol 1e6,
       reltol 1e-3), the pair's time points are compared before any shift is taken, and the floor and slope
       are checked in every run, the slope at the far end of the code range.
     - ``measure.paired_shift`` and its tests (a known shift under a drift, two grids, a short or garbled
       record). Grid halving to 5 ps at tt, ss_cold and ff_hot in ``doc/notes/iip2-paired-runs.md``. The
       ``iip2`` row in CI.
   * - R13
     - The trim budget does not close at 3 sigma with the held code: the random tail and Gm imbalance (2.5%)
       is magnified by the offset as the code is, the untrimmed spread is 17 to 18 uV, and the code held from
       27 C drifts at the corners.
     - high
     - Tail references and sinks rebuilt from 4 and 12 separate instances a side, a designed switching offset
       of about 40 mV between the 0/180 and 90/270 LO lines (K about 3.45 uV per %), and a code placed from
       the untrimmed shift and the designed step, confirmed at 27 C and 2.5 V.
     - ``benches/blocks/core_gm_offset.py`` (null spread 1.72% over 100 seeds, not the 1.5% asked for, because
       the Gm pair alone gives 1.41%) and the 30-seed one-core record of ``benches/blocks/core_trim.py`` at
       tt, ss_cold and ff_hot with the held code, made at a 70 mV offset (29 of 30 cores at +35 dBm at tt and
       ff_hot), in ``doc/notes/trim-lever.md``. At 40 mV the reach covers about 2 sigma. A larger K from the Gm
       stage (less degeneration, a smaller base feed) was tried on the one-core bench and ten seeds, and reached
       at most 2.5 sigma, because the Gm pair's own offset grows as the degeneration falls
       (``doc/notes/trim-gm-lever.md``). Out of reach after three attempts: listed in ``signoff/pending``.
   * - R14
     - The designed offset costs conversion gain as cos(pi d0 / 2).
     - medium
     - The offset was first sized for K near 6 uV per % (70 mV). The one-core bench gave d0 = 0.35 and
       1.38 dB at tt, and the whole IP lost 2.1 dB at ff_hot and reached 4.4 degrees of phase error with
       mismatch there (``doc/notes/trim-offset-cost.md``), so the offset is now 40 mV.
     - The ``top`` and ``phase`` benches at every corner: at 40 mV the gain at ff_hot is 8.03 dB and the phase
       error with mismatch 3.49 degrees worst (``doc/notes/trim-lever.md``).
   * - R15
     - The IIP2 bench and the whole run do not fit the CPU budget of 180 CPU-minutes.
     - high
     - Paired runs on the coarsest grid that halving accepts (10 ps; 20 ps cut steps), the code placed from one
       pair at 27 C and 2.5 V, the tt corner's run as the confirmation, and shorter windows and coarser steps
       in ``stress``, ``phase``, ``top`` and ``startup``. Each IIP2 reading needs a 130 ns pair of its own,
       because at -40 C the shift follows a step of code or tone level far slower than 20 ns.
     - The CPU time of one whole ``signoff run``, in the README with the run that made it: 427 CPU-minutes
       in the CI run of commit 61aa8d1, of which the ``iip2`` bench takes about 210, and 494 CPU-minutes in
       that of commit 47001b2, whose IIP2 pairs are 130 ns long. Out of reach after three
       attempts (``doc/notes/bench-cpu-budget.md``): listed in ``signoff/pending``.
   * - R16
     - No bench reads ATEST, so an inverted channel select or a follower that stops at a corner leaves the
       production trim unusable while every row passes.
     - high
     - The ``atest`` bench enters test mode through the sequencer on the transistors, steps each channel's code,
       reads ATEST with SIDE low and high, and compares its code step with the selected channel's pins, with
       the test buffer's low-pass cut to 50 ns and stronger decode pull-ups. Outside test mode a pmos bypasses
       each low-pass resistor, because a starting tone drove the 50 ns low-pass and moved the baseband DC by
       up to 10 uV for 200 ns.
     - Rows ``atest_readback_tt`` and ``atest_readback``, and the planted fault
       ``tests/faults/atest_channel_inverted.patch``, which fails the first.
   * - R17
     - The limiters' self-biased common-mode reference has no start-up check from every node at 0 V.
     - medium
     - The ``startup`` bench ramps every supply, IREF and the code pins from 0 V with every node at 0 V and
       compares each limiter's reference with its operating point.
     - The locked row ``limiter_startup`` at every corner.
   * - R18
     - The I/Q gain balance spreads with mismatch to 0.16 to 0.25 dB at ff_hot, while the row is nominal.
     - medium
     - The ``phase`` bench's gain mismatch is printed on each mismatch sample beside the nominal row.
     - The stretch row ``gain_mismatch_samples`` at every corner on samples 1 to 3.
   * - R19
     - With the default Sparse solver the extracted slices' coupling capacitors made a whole-IP step cost
       3.5 times the schematic's at ss_cold, so the binding rows stayed on the schematic slices.
     - high
     - Every transient runs on KLU (``[spice] options`` of ``signoff/hmix.toml``, with a gmin stepping factor
       of 3, because one operating point at ff_hot failed at the default 10). The noise deck and the
       ``stress`` bench's DC supply ramp select Sparse again, because ``.noise`` refuses KLU and KLU lost the
       operating point at VCC = 0 V.
     - The CPU table of each bench in ``doc/notes/bench-cpu-budget.md``. The NF estimate at tt on the
       extracted slice read 5.791 dB with the noise deck's Sparse line under the KLU header, and the same
       noise record to the last digit with a header that never selects KLU (``signoff sim`` of ``noise`` at
       tt on commit a55f8fc, and that deck rerun without both lines).
   * - R20
     - Reading the slope at code 4 reads it where the shift may be a few microvolts, so a fixed grid error of
       about 1 uV passes both correct and wrong numerics.
     - high
     - The slope is read at the end of the code range farther from the null, from one untoned and two toned
       runs, and the check fails if the shift there is under 20 uV. The floor shares the held code's untoned
       run. Floor and slope run on the first sample of each corner, and the bench says so on the others.
     - The ``iip2`` bench's printed floor and slope at each corner: 6.03 to 6.11 dB, floor 0.0016 at most,
       in the CI run of commit fc91600 (README).
   * - R21
     - At ss and ff the code was placed from one code-4 pair and held without a confirming run.
     - medium
     - At every process the placed code is read at 27 C and 2.5 V, and where its shift exceeds 0.6 of a step
       the neighbour toward which it points is run and the better code kept. This costs two runs a point at
       ss_cold and ff_hot more than the plan counted.
     - The ``iip2`` bench's printed 27 C shifts of the placed and neighbour codes (README): in the CI run of
       commit fc91600 the placed codes missed on ff_hot samples 2 and 3, and the neighbours were kept.
   * - R22
     - The 180 CPU-minute ceiling could not close: the benches other than ``iip2`` alone took about 260.
     - high
     - The ceiling is 360 CPU-minutes with an aim of 240, and each bench has its budget (``iip2`` 110,
       ``phase`` 50, ``top`` 35, ``atest`` 20, the rest 25). IIP2 readings share their untoned runs and open
       their window at 40 ns, the circuit faults rerun ``phase`` at tt instead of the 1 us ``top``, ``phase``
       takes a 25 ps largest step and 20 ns of settling, and ``atest`` reads each code once in a shorter
       schedule on the trapezoidal rule.
     - The table of runs and CPU-seconds of one whole ``signoff run`` in ``doc/notes/bench-cpu-budget.md``:
       247 CPU-minutes in the CI run of commit 177a639 (257 in that of fc91600), within the ceiling and over
       the aim, with ``iip2`` (122) and ``atest`` (23.3) over their budgets. The model, logic and flow benches
       add about 19; the CI run of 8d1b084 took 322 on a machine shared with two other ngspice runs, and that of
       bdd13d4 took 342 with the four samples of ``phase_error_ff_cold`` (about 18). Listed in
       ``signoff/pending``.
   * - R23
     - If the simulated extraction merged parallel instances or lost their mismatch, the Gm offset would return
       to 7.7 mV or every sample would be the nominal die, and LVS would still match.
     - medium
     - The extracted slice keeps one device for each drawn active instance, and its Gm null spread is compared
       with the schematic's. The fixed samples on the extracted slices are new dies and are recorded afresh.
     - ``doc/notes/mixslice-extraction-matching.md``: 81 active npn13G2 one for one by Nx; the ten drawn
       dummies appear as six Nx 5 devices with every terminal on GND; null sigma 1.67% on both over seeds 1
       to 30, 1.63% against 1.72% over 100 (``benches/blocks/slice_gm_offset.py``).
   * - R24
     - The IP draws 13.1 mA at tt against the specification's allotment of about 10 mA, and only the 20 mA
       row judges it.
     - medium
     - The ``top`` bench prints each block's current against its share from a bench copy of the top level
       with split supplies.
     - ``doc/notes/block-currents.md`` and the README: the LO path takes 6.39 mA against 2.4 mA at tt (CI run of fc91600).
   * - R29
     - Fast dies, 2.7 V, -40 C: the offset turned each core's LO spacing error into I/Q phase (4.49 degrees,
       sample 4).
     - high
     - Opposite offsets in I and Q; bridges 3, 4 retuned.
     - ``phase_error_ff_cold``; ``make phasecold``: 2.59 degrees, worst of samples 5 to 20.
   * - R30
     - The Q core's raised limiter on the lighter L90/L270 lines put its IM2 null 0.6 codes low; sample 12
       failed at ss, 2.3 V, 85 C.
     - high
     - Both raised limiters on L0/L180.
     - ``iip2_ss_hot``; ``make nulls``.

Two cases came from outside the project with the second review. The first, that no bench reads ATEST, is R16.
The second, that minimum instance counts let the trim cover only about 2 sigma of mismatch, is part of R13.

The first cut added one element that the plan did not have. Each limiter sets its load common mode with a
VBE multiplier that takes its current only from the lower halves of the load resistors, so it is a
self-biased reference. It has no stable state without current, because the loads pull the node up from
VCC whenever the multiplier is off. The ``startup`` bench of R17 starts it from every node at 0 V at every
corner, and the ``stress`` bench also sweeps VCC from 0 V to the corner's supply in DC steps before its
transient.
