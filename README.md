# I/Q active balanced harmonic mixer on IHP SG13G2

This is hard IP for the 2.4 GHz receiver of a radio microcontroller. It converts RF from 2.40 to 2.48 GHz to
baseband I and Q with an LO at half the RF frequency (1.20 to 1.24 GHz). Each mixer core switches at twice
the LO, so LO leakage into the RF port mixes to the LO frequency and its odd harmonics and never to DC.
Quadrature comes from four 45 degree phases of the LO, taken from all-pass RC bridges whose I/Q difference is
flat to first order against RC spread and frequency. Second-order distortion from residual asymmetry is
cancelled by a 3-bit trim that unbalances the two tail currents of each core. Both quartets of each core
carry a designed switching offset (about 40 mV between the core's two pairs of LO lines, raised on P1 in the
I core and on P4 in the Q core, each on its slice's L0/L180 lines), through which the tail code moves the baseband IM2 by a known step
on every core. The circuit follows T. Yamaji,
H. Tanimoto and H. Kokatsu, "An I/Q Active Balanced Harmonic Mixer with IM2 Cancelers and a 45° Phase
Shifter", paper SP 23.3.

```
          LOP/LON (100 ohm on-chip termination, AC-coupled)
             |
        [lophase]  EF buffer, four all-pass bridges, wRC = tan 11.25, 33.75, 56.25, 78.75 deg
             |  P1 (-22.5)   P2 (-67.5)   P3 (-112.5)   P4 (-157.5), each differential
        [limiter] x4   input emitter followers, soft-limiting degenerated pair; 1 and 4 sit 40 mV above 3 and 2
             |  I: P1, P3 on L0/L180, L90/L270     Q: P4, P2 on L0/L180, L90/L270
  RFP/RFN ---+--------------+----------------------+
             |              |                      |
        [mixcore I]    [mixcore Q]    degenerated Gm, split tails, two cross-coupled quartets
             |   ^          |   ^
             |  [trimdac I] |  [trimdac Q]   3-bit offset binary tail trim, level shifters from VDDL
             |   ^          |   ^
   BBIP/BBIN |   +--- CODEI[2:0], CODEQ[2:0] from [hmix_seq] (pins, or the sequencer in test mode)
             |              |  BBQP/BBQN
        [testbuf]  50 ns RC low-pass (bypassed outside test mode) and source follower on each output,
                   4:1 mux to ATEST
```

## Results

Every figure below comes from the whole IP with both mixer slices (each core with its trim DAC) drawn and
extracted with their wiring capacitance. The LO phase network, the limiters, the test buffer and the top-level
wiring are still schematics with estimated wire loads, which is why `signoff` labels each row "on the
schematic". Every transient runs on the KLU solver, with current and voltage tolerances of 1 nA and 10 uV. The
figures were made by the CI script `.ci/run` on a clean clone of commit dcaefab on 2026-12-25 (report in
`build/signoff/hmix/report.json`, table in `build/signoff/hmix/spec/table.md`), whose verdict was SIGNOFF PASS.
The model rows compare the behavioural model with the transistors, and the logic rows come from the
sequencer's Icarus testbench and from the kit's stock OpenROAD flow. The corners are
tt (2.5 V, 27 C), ss_cold (ss, 2.3 V, -40 C, passives and HBTs at their worst) and ff_hot (ff, 2.7 V, 85 C,
passives and HBTs at their best), and the mismatch rows use the fixed samples 1 to 3 at each corner. The row
`phase_error_ff_cold` runs ff_hot's process, passives and supply at -40 C on samples 1 to 4, and the rows at
85 C run ss_cold's process, passives and supply at 85 C on samples 1 to 3 and 12. A seed draws other devices
on the extracted netlist than on the schematic, and commit 3c13f80 moved the Q core's raised limiter to its
slice's L0/L180 lines (`doc/notes/q-null-extracted-lines.md`), so these samples are other dies than in the
results of earlier commits.

| Figure | Specification | Worst | Where | Best | Status |
|---|---|---|---|---|---|
| I minus Q phase at 1 MHz, whole IP at its pins | 86 to 94 deg | 89.54 deg | ss_cold | 90.13 deg | met |
| I minus Q phase at 2.44 GHz, tt without mismatch (row of the circuit faults) | 86 to 94 deg | 89.57 deg | tt | | met |
| Conversion gain, 2.441 GHz to 1 MHz, I and Q | at least 6 dB | 7.15 dB | ff_hot | 10.02 dB | met |
| IIP3, I and Q | at least -10 dBm | -3.89 dBm | ff_hot | -3.14 dBm | met |
| IIP2 after trim, every sample | at least +35 dBm | 39.3 dBm | ff_hot sample 3 | 86.6 dBm | met |
| IIP2 after trim, ss at 2.3 V and 85 C, samples 1 to 3 (own row) | at least +35 dBm | 38.2 dBm | sample 3 | 57.0 dBm | met |
| IIP2 after trim, ss at 2.3 V and 85 C, sample 12 (own row) | at least +35 dBm | 40.1 dBm | sample 12 | 40.3 dBm | met |
| IIP2 after trim (stretch) | at least +45 dBm | 39.3 dBm | ff_hot sample 3 | | printed, four of 18 under |
| IIP2 at code 4, before trim (stretch) | none | 31.4 dBm | ff_hot sample 3 | 72.6 dBm | printed |
| I/Q phase error, 2.40 to 2.48 GHz, with mismatch, tt, ss_cold and ff_hot | at most 4 deg | 0.94 deg | ss_cold sample 3 | 0.13 deg | met |
| I/Q phase error, 2.40 to 2.48 GHz, with mismatch, ff at 2.7 V and -40 C | at most 4 deg | 1.01 deg | sample 4 | 0.23 deg | met |
| I/Q gain mismatch | at most 0.3 dB | 0.0805 dB | ff_hot | 0.039 dB | met |
| I/Q gain mismatch on each mismatch sample (stretch) | at most 0.3 dB | 0.59 dB, worst of samples 1 to 3 at the three corners; other samples and corners reach more (1.07 dB on sample 20 at ff, 2.7 V, -40 C, `make phasecold` on 3c13f80) | ff_hot sample 3 | 0.033 dB | printed, over |
| Supply current, both rails, tt | at most 20 mA | 13.1 mA | tt | | met |
| Highest HBT collector-emitter voltage | at most 1.5 V | 1.354 V | ss_cold | 1.162 V | met |
| Quartet collector-base forward bias, read from the `stress` waveforms of the CI run of bdd13d4 (headroom table of the architecture, no row) | 0.35 V at 85 C, 0.49 V at 27 C, 0.65 V at -40 C | 0.45 V against 0.65 V | ss_cold | 0.11 V against 0.35 V at ff_hot | met, read by hand |
| ATEST current 55 ns after test mode ends, `stress` bench (architecture, no row) | at most 0.1 uA | 0.036 uA | ff_hot | 0.022 uA | met |
| Start-up of the limiters' common-mode references | at most 20 mV | 0.106 mV | ss_cold | 0.007 mV | met |
| ATEST read-back through the sequencer (own row) | no failed check | 0 failed, ATEST gain 0.81 to 0.83 | every corner | | met |
| DSB noise figure, estimate from .noise (stretch) | at most 15 dB | 6.00 dB | ss_cold | 5.64 dB | met |
| Model against transistors, conversion gain at tt | within 0.5 dB | 0.0164 dB | tt | | met |
| Model's I minus Q phase at tt, phases fitted from the LO block run (row of the bridge fault) | 86 to 94 deg | 89.35 deg | tt | | met |
| Sequencer testbench: failed checks, unknown outputs after reset | none | 0, 0 | Icarus | | met |
| Routed sequencer: worst setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 10.29 / 0.097 ns | stock flow | | met |
| Routed sequencer: routing violations | none | 0 | stock flow | | met |

The `stress` bench does not print the quartets' collector-base forward bias, so that row was read from its
saved waveforms of the CI run of bdd13d4: the highest base line of each core less the lower of its two outputs over
the whole transient (-3 dBm LO, two -20 dBm tones, code steps and test-mode changes). The bound at each corner
is the forward bias at which the kit's npn13G2 card passes the base-collector current that 0.35 V passes at
85 C, from a DC sweep of the junction at the three temperatures (the same with the typ, wcs and bcs cards).
The figures are 0.448, 0.290 and 0.111 V at ss_cold, tt and ff_hot.

Each core's switching offset turns any error in its own 90 degrees of LO into I/Q phase. The bridges move that
spacing by up to 6 degrees at the passives' corners, in opposite senses in I and Q, so the I core's offset is
raised on P1 and the Q core's on P4, and the two shifts cancel in I minus Q. On samples 5 to 20
of fast dies at 2.7 V and -40 C (the command of `make phasecold` on commit 3c13f80, whose samples 1 to 4 ran
out of time on a loaded machine and are the row `phase_error_ff_cold` of sign-off) the phase error is at most
2.59 degrees (sample 12), and the gain balance reaches 1.07 dB (sample 20), both at the 10 MHz IF that the
bench then fitted. In the CI run of commit dcaefab, at the 20 MHz IF, the phase error without mismatch is 0.43
degrees at tt, 0.54 at ss_cold and 0.19 at ff_hot, and with mismatch at most 0.94 degrees on samples 1 to 3 of
the three corners (ss_cold sample 3) and 1.01 degrees on samples 1 to 4 of fast dies at -40 C (row
`phase_error_ff_cold`, sample 4). Without mismatch it was 0.18 degrees on fast dies at -40 C (`signoff sim ...
phase --samples 0` on commit 3c13f80, 10 MHz IF). The other crossings of ss and ff, 2.3 and 2.7 V and -40 and 85 C were last
run before the Q slice's wiring changed, at most 0.59 degrees then (`doc/notes/iq-phase-fast-cold.md`).

At tt the behavioural model gives 8.668 and 8.728 dB of gain on I and Q where the transistors give 8.652 and
8.720 dB on the same 1.05 us record, and ran it 201 times faster (the `model` bench of the CI run of dcaefab). On
the model the trim search of mismatch sample 1 chooses the codes that the `iip2` bench chose (3 and 4, records on commit 3c13f80), the
two-tone IIP2 before trim is 45.1 dBm on I against 45.0 dBm from the `iip2` bench's single tone, and 96.0% of
1,000 drawn dies trim to +35 dBm and 86.1% to +45 dBm (`doc/notes/model-records.md`). The sequencer's
testbench made 4,049 checks with no failure and no unknown output, and the routed sequencer has 10.29 ns of
setup and 0.097 ns of hold slack at its worst corner and no routing violation (11 flip-flops on a 100 by
100 um die). The tester's procedure through ATEST ran once on the transistors before the Q core's offset was
reversed (`make tester`, tt, sample 1): its I sweep chose code 4 where the search at the pins chose 3, because
a strobe leaves a transient of up to 30 uV in the ATEST reading, and its Q sweep did not finish; the item
stays in `signoff/pending` (`doc/notes/tester-procedure.md`).

The `iip2` bench reads each figure from a toned run and an untoned run on one fixed 10 ps grid from t = 0,
and readings at one code, corner and sample share the untoned run. The code lines hold their code from the
operating point, so each run is 90 ns and its window opens at 40 ns, where both channels are within 0.3 uV of
their settled shift on the extracted slices at tt and ss_cold (`doc/notes/mixslice-startup-settle.md`). The
code is placed at 27 C and 2.5 V, at the sample's process, from the code-4 shift and the designed step of
6.9 uV per code, and confirmed there: where the placed code's shift exceeds 0.6 of a step, the neighbour is
run and the better code kept. The code is then held at the corner. On the first sample of each corner the
bench checks that a -60 dBm tone leaves no shift (floor, as a fraction of the +35 dBm shift) and that the
shift at the far end of the code range, at least 20 uV, grows by 6 +- 0.5 dB from -30 to -27 dBm (slope). Where
the far end stays under 20 uV at -30 dBm, as on slow dies at 85 C, whose step is about 4.3 uV a code, the slope is
read from -27 to -24 dBm.
These depend on the grid and the corner, not on the draw, and the other samples say that they skip them
(`doc/notes/iip2-paired-runs.md`). A pair whose operating point fails is run again whole with another gmin
stepping factor, and the bench says so.

The table below holds the nine points of the `iip2` bench at the three corners in the CI run of commit
dcaefab.

| Point | Codes I / Q | 27 C shift at the placed codes, I / Q (uV) | IIP2 after trim, I / Q (dBm) | At code 4, I / Q (dBm) | Slope, I / Q (dB) | Floor, worse channel |
|---|---|---|---|---|---|---|
| tt, sample 1 | 3 / 4 | -0.06 / -0.27 | 86.6 / 72.6 | 44.9 / 72.6 | 6.02 / 6.04 | 0.0002 |
| tt, sample 2 | 5 / 5 | +3.00 / +2.69 | 51.7 / 52.6 | 48.0 / 47.4 | | |
| tt, sample 3 | 4 / 7 | -6.96 / +1.04 at 3 / 7, I moved to 4 (+3.90) | 48.8 / 60.9 | 48.9 / 34.2 | | |
| ss_cold, sample 1 | 3 / 4 | -0.66 / -0.64 | 86.6 / 56.2 | 46.1 / 56.0 | 6.09 / 6.06 | 0.0050 |
| ss_cold, sample 2 | 5 / 5 | +0.37 / +0.58 | 50.0 / 48.9 | 56.1 / 51.6 | | |
| ss_cold, sample 3 | 4 / 7 | +1.24 / -2.81 | 48.5 / 43.4 | 48.7 / 38.1 | | |
| ff_hot, sample 1 | 3 / 4 | +0.67 / +0.37 | 66.6 / 53.0 | 42.9 / 53.0 | 6.03 / 6.03 | 0.0005 |
| ff_hot, sample 2 | 4 / 4 | +5.65 / +5.30 at 5 / 5, both moved (-3.70 / -3.75) | 44.7 / 45.4 | 44.7 / 45.4 | | |
| ff_hot, sample 3 | 3 / 6 | -6.38 / +5.08 at 3 / 7, Q moved to 6 (-4.20), I kept (+6.53 at 4) | 41.8 / 39.3 | 47.6 / 31.4 | | |

The rows `iip2_ss_hot` (samples 1 to 3) and `iip2_ss_hot_draw12` (sample 12 alone, through the bench
parameter `draw`) read slow dies (ss, wcs passives and HBTs) at 2.3 V and 85 C, with the code placed at 27 C
and 2.5 V on ss. In the CI run of commit dcaefab they read 57.0 / 48.5, 47.3 / 50.3 and 52.0 / 38.2 dBm on
samples 1 to 3 and 40.1 / 40.3 dBm on sample 12 (codes 0 / 6). Samples 1 to 12 were read together in the CI
run of commit 1a7ddab, with the default tolerances: 38.2 dBm at worst (sample 3, Q at code 7), 40.1 / 40.4 dBm on sample 12 (codes 0 / 6) and at least
40.1 dBm on every other sample, with the slope of I on sample 1 read from -27 to -24 dBm. `signoff sim` of the
same row on commit 3c13f80 gave the same worst figure and the same figures on sample 12. Sign-off no longer
reads samples 4 to 11 at 85 C, for its CPU time; `signoff sim signoff/hmix.toml iip2 --corner ss_cold --at
temp=85 --at untrimmed=0 --samples 12` reads all twelve and was not run on the present tree.

Both channels' IM2 nulls lie near the middle of the code range, 3.5 between codes 3 and 4. Without mismatch at
tt they lie at 3.51 on I and 3.58 on Q (`doc/notes/q-null-extracted-lines.md`). The bench prints each channel's
null at 27 C and 2.5 V from the codes it read there, and `make nulls` runs it on samples 1 to 12 at tt: on the
circuit of commit 3c13f80 the nulls average 2.74 codes on I and 3.91 on Q, with a sigma of 1.27 and 1.80 codes,
from 1.00 to 4.60 on I and 0.79 to 6.87 on Q.

`make trim SEED=7` (run on 2026-12-24 on commit bdd13d4, on the schematic slices, because the
command runs outside sign-off) printed the shift at all eight codes. On I it rises from +13.0 uV at code 0 to
+68.1 uV at code 7, so the null lies below code 0 and code 0 gives 39.9 dBm. Its Q figures no longer apply,
because the Q slice's LO wiring has changed since, and the command has not been run again.

The trim budget asks that the code's reach cover 3 sigma of the untrimmed spread. It covers about 2.1
sigma at the 40 mV offset, and three attempts have not closed it: a 70 mV offset (29 of 30 one-core seeds
trimmed to +35 dBm, but 2.1 dB of gain and 4.4 degrees of phase error lost at ff_hot,
`doc/notes/trim-offset-cost.md`), the present 40 mV, and a larger K from the Gm stage, which widens the
Gm pair's own offset as fast as it raises K (at most 2.5 sigma, `doc/notes/trim-gm-lever.md`). Reversing the
Q core's offset kept its size. The step measured on the first sample is 6.65 uV a code on I and 7.41 on Q at
tt and 6.49 and 7.56 at ss_cold (CI run of 310ba9d). The row stays in `signoff/pending` with its best figure.

The `top` bench prints each block's supply current at tt against the specification's allotment of about
10 mA (`doc/notes/block-currents.md`; the figures below are those of the CI run of dcaefab):

| Share | Current at tt | Allotment | Over or under |
|---|---|---|---|
| Core I, slice with its trim DAC | 3.24 mA | 3.0 mA | 0.24 mA over |
| Core Q, slice with its trim DAC | 3.24 mA | 3.0 mA | 0.24 mA over |
| LO path: buffer 1.52 mA, limiters 1.19, 1.24, 1.24 and 1.18 mA | 6.38 mA | 2.4 mA | 3.98 mA over |
| Test buffer (off outside test mode), bias mirrors and IREF | 0.24 mA | 1.5 mA | 1.26 mA under |
| Whole IP | 13.11 mA | about 10 mA | 3.1 mA over |

The LO path takes the overrun. The plan already gave it 4.3 mA, because four soft limiters with input
followers cannot run on 2.4 mA, and each limiter draws 1.18 to 1.24 mA instead of the planned 0.7 mA, most of
it in the VBE multiplier that sets its load common mode. The IP stays well inside the 20 mA row.

The drawn slice (`make core`, `signoff run signoff/core.toml` in the CI run of dcaefab) passes DRC with no error,
LVS, capacitance extraction and its trim reach row, and its planted strap fault fails LVS. It measures 267.8
by 292.2 um. The extraction that the whole-IP benches simulate keeps each of the 81 active npn13G2 instances
as a device of its own, in the same groups as the schematic (25 of Nx 1, 32 of Nx 2, 24 of Nx 5), and holds
the ten drawn dummies as six Nx 5 devices with every terminal on GND. The Gm null spreads by 1.67% over
seeds 1 to 30 on both the extracted slice and the schematic, and by 1.63% against 1.72% over 100 seeds
(`doc/notes/mixslice-extraction-matching.md`). The slice did not change in this step: its L0/L180 LO lines
carry about 3.5 fF more than its L90/L270 lines, and both cores' raised limiters (1 and 4) drive that
heavier pair, which keeps the Q channel's IM2 null at the middle of the code range as I's
(`doc/notes/q-null-extracted-lines.md`).

![Drawn slice of one core and its trim DAC](doc/img/mixslice.png)

The planted faults each failed their row in the CI run of dcaefab. The exchanged bridge resistors and the
exchanged Q quartet inputs rerun the `phase` bench at tt and fail the quadrature row (68.8 and -90.0
degrees), the exchanged bridge resistors also move the model's fitted I/Q phase to 68.9 degrees and fail
`model_quadrature_tt`, the inverted ATEST channel select fails `atest_readback_tt` (ATEST gain -0.011 and +0.006,
two failed checks), and the I code left unheld in STEP_Q fails `logic_bench` (105 failed checks).

The last whole `signoff run signoff/hmix.toml`, faults included, was the one of `.ci/run` on a clean clone of
commit 7def194 (2026-12-25), on eight cores of a machine where one whole-IP run of the `iip2` bench takes
about 210 to 290 CPU-seconds, against about 140 in the CI run of a679b50. Its verdict was SIGNOFF PASS, because
every sign-off row is met, with the same table of figures as dcaefab; the project's own open items stay in
`signoff/pending`, which CI prints. It took 101.6 minutes and 677 CPU-minutes (user 40,459 s, sys 176 s), of
which the `iip2` bench took 352 and `phase` 79, over the architecture's ceiling of 360 and its aim of 240; the
whole `.ci/run` took 102.4 minutes, and the CI run of dcaefab shared the machine for its first 31. That run
took 127.0 minutes and 730 CPU-minutes of `signoff run`. Before it, the run of 1a7ddab, with twelve points at
85 C and the default tolerances, took 1,092 CPU-minutes and 169 minutes, and its 1 us `top` runs and the
model's gain record ran past their time-outs. Commit dcaefab set the looser tolerances (about 8% fewer
CPU-seconds an `iip2` run at equal load), the `phase` bench's 20 MHz IF (half its time points) and the rows at 85 C on
samples 1 to 3 and 12; commit 7def194 runs the model's transistor gain record beside its block runs and keeps
an `iip2` point to one run at a time on a full machine. `patience = 2` in `signoff/hmix.toml` doubles every
time-out. The CPU budget stays listed with the table of every bench (`doc/notes/bench-cpu-budget.md`).
The sub-GHz variant's configuration `signoff/subghz.toml` is not written yet (`subghz-variant` in
`signoff/pending`), so its budget of 100 CPU-minutes has no run to judge.

## Getting started

Build the sequencer image, draw the slice and run the whole mixer at typical:

    make typ

It runs the `top`, `phase` and `iip2` benches at tt at once through `signoff sim`, on the extracted slices,
prints each bench's figures as it ends and, every minute, how many ngspice run logs each bench has written, and
ends with a summary of gain, IIP3, I/Q phase and gain error, the trim codes and IIP2 after and before trim on
mismatch sample 1. The `iip2` bench runs samples 1 and 2, because `signoff sim` takes no fewer than two, and
the summary reads sample 1 from its own log. `signoff sim` also runs the rows at 85 C of that bench; `make typ`
holds them at 27 C with `--at temp=27`, where the rows of samples 1 and 2 share every run with the tt points and
the point of draw 12 runs its own. On a fresh clone of commit 1838057 with an empty `HOME`, on the eight cores
of the machine of the CI runs above, it drew the slice and took 22.4
minutes and 90 CPU-minutes, most of it the 1.05 us transient of `top` and the `iip2` points, and printed gain
8.62 / 8.68 dB, IIP3 -3.61 / -3.62 dBm, I/Q phase error 0.43 degrees, codes 3 / 4 and IIP2 86.6 / 72.6 dBm
after trim and 44.9 / 72.6 dBm at code 4 on sample 1, the figures of the CI run of dcaefab.

Run the tests and the whole sign-off, as CI does:

    make test

`make corners` runs every bench over process, supply and temperature with the fixed-seed mismatch samples.
`make phasecold` runs the `phase` bench on 20 mismatch samples of fast dies (ff with bcs passives and HBTs) at
2.7 V and -40 C, where sign-off's row `phase_error_ff_cold` holds samples 1 to 4
(`doc/notes/iq-phase-fast-cold.md`).
`make crossings` runs the shortest bench of each block at tt and at four crossings that sign-off leaves out:
tt transistors at 2.3 V and 85 C, tt at 2.7 V and -40 C, and at 2.5 V and 27 C ss MOS and HBTs with bcs
passives and ff MOS and HBTs with wcs passives (`doc/notes/crossings.md`). It runs no fast transistors with
cold passives, which the `phase_error_ff_cold` row covers.
`make trim SEED=7` steps both trim codes through all eight values on one mismatch sample at 27 C and 2.5 V and
prints the IM2 shift and IIP2 at each code with the chosen code. It runs outside sign-off, on the schematic
slices. `make core` draws the slice of one core and
its trim DAC with `layout/mixslice.py` and runs its own sign-off, `signoff run signoff/core.toml` (DRC, LVS,
capacitance extraction and the trim reach row).

`make model` fits the behavioural model `model/hmix_model.va` from block runs at tt on the extracted slices,
compares it with the transistors on the gain record through `signoff sim`, and prints each parameter with the
block run it came from (`doc/notes/model.md`). `make records` then runs the long records on that model: gain
and IIP3 against tone level, the trim search at all eight codes of both channels, the two-tone IIP2 before and
after trim, and the trim yield over 1,000 drawn dies (`doc/notes/model-records.md`).

`make testmode` runs the sequencer's Icarus testbench, with the tester's procedure, a strobe lost at reset
release, an extra strobe and the reset test (`doc/notes/seq-bench.md`). `make flow` runs the kit's stock
OpenROAD flow on the sequencer with `flow/run.sh` and prints its worst slack and routing violations.
`make tester` runs the tester's trim procedure once through ATEST on the transistors at tt, on mismatch sample
1, with the sequencer in `d_cosim` (`doc/notes/tester-procedure.md`).

The datasheet is `doc/datasheet.md`.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the XSPICE code models and `ivlng` | every bench, with the sequencer in Icarus through `d_cosim`, every transient on the KLU solver |
| Icarus Verilog 13 | the sequencer image for `d_cosim` and the sequencer's testbench |
| OpenVAF | the behavioural model, compiled by the `model` bench into each run folder |
| Yosys and OpenROAD, through the OpenROAD flow scripts in `$FLOW_HOME` | the stock flow on the sequencer |
| IHP SG13G2 PDK under `$PDK_ROOT` | device models, the `sg13g2_stdcell` netlists and the SG13_dev PCells |
| KLayout 0.30 | the layout script of the drawn slice, run with `klayout -zz` |
| Python 3.11 with numpy, scipy and pytest | measurement code, command benches and tests (`.ci/run` installs scipy, matplotlib and pytest) |
| `signoff` | the project's sign-off, installed on the machine |

`signoff run signoff/hmix.toml` runs every bench at the corners of the specification and judges each figure
against its limit. Its last line is the verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`, which CI prints, and `SIGNOFF FAIL` fails CI.

## Ports

| Port | Direction | Description |
|---|---|---|
| VCC | supply | 2.5 V analog supply, 2.3 to 2.7 V |
| VDDL | supply | 1.2 V logic rail (1.08 to 1.32 V) for the code pins, level shifters and sequencer |
| GND | ground | substrate and both rails' return |
| IREF | input | 20 uA reference current sunk into the IP; the results hold at 20 uA, and a lower IREF lowers the conversion gain |
| LOP, LON | input | LO, 1.20 to 1.24 GHz, 100 ohm differential source, -6 to -3 dBm, -6 dBm nominal; at -9 dBm the conversion gain at ff_hot falls below the 6 dB row |
| RFP, RFN | input | RF, 2.40 to 2.48 GHz, 100 ohm differential source, AC-coupled on chip |
| BBIP, BBIN, BBQP, BBQN | output | baseband, each pair loaded by 10 kohm in parallel with 2 pF |
| CODEI[2:0], CODEQ[2:0] | input (VDDL) | IM2 trim codes outside test mode, offset binary |
| TEST | input (VDDL) | test mode, active high; low resets the sequencer |
| STROBE | input (VDDL) | tester strobe, rising edge |
| LATCH | input (VDDL) | sampled at STROBE; high holds the present code and moves to the next channel |
| SIDE | input (VDDL) | in test mode, selects the positive (low) or negative (high) output on ATEST |
| TCODE[2:0] | output (VDDL) | the code under test |
| ATEST | analog output | test pad, high impedance outside test mode |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, the drawn slice `mixslice`, the top level `hmix_top` and its estimated wire loads |
| `layout/` | the KLayout script that draws `mixslice`, and the one that draws its picture |
| `rtl/` | the sequencer in SystemVerilog, its `d_cosim` wrapper, the netlist fragment that runs it in ngspice, and its testbench in `rtl/tb/` |
| `model/` | the behavioural model in Verilog-A |
| `flow/` | the stock flow's configuration, constraints and scripts for the sequencer |
| `benches/` | the sign-off decks (`top`, `noise`), the slice's deck in `benches/core/` and the block benches in `benches/blocks/` |
| `hmix/` | measurement code, the command benches (`phase`, `iip2`, `stress`, `atest`, `startup`, `model`, `seq`, `flow`), `make typ` (`typ`), the model records (`records`), the tester procedure (`tester`), the datasheet plots (`plots`) and the IM2 budget (`budget`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, their cases, and the planted faults |
| `doc/` | the datasheet, the design review table, the design notes and the datasheet's pictures |
