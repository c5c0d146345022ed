# I/Q active balanced harmonic mixer on IHP SG13G2

This is hard IP for the 2.4 GHz receiver of a radio microcontroller. It converts RF from 2.40 to 2.48 GHz to
baseband I and Q with an LO at half the RF frequency (1.20 to 1.24 GHz). Each mixer core switches at twice
the LO, so LO leakage into the RF port mixes to the LO frequency and its odd harmonics and never to DC.
Quadrature comes from four 45 degree phases of the LO, taken from all-pass RC bridges whose I/Q difference is
flat to first order against RC spread and frequency. Second-order distortion from residual asymmetry is
cancelled by a 3-bit trim that unbalances the two tail currents of each core. Both quartets of each core
carry a designed switching offset (the 0/180 LO lines sit about 40 mV above the 90/270 lines), through which
the tail code moves the baseband IM2 by a known step on every core. The circuit follows T. Yamaji,
H. Tanimoto and H. Kokatsu, "An I/Q Active Balanced Harmonic Mixer with IM2 Cancelers and a 45° Phase
Shifter", paper SP 23.3.

```
          LOP/LON (100 ohm on-chip termination, AC-coupled)
             |
        [lophase]  EF buffer, four all-pass bridges, wRC = tan 11.25, 33.75, 56.25, 78.75 deg
             |  P1 (-22.5)   P2 (-67.5)   P3 (-112.5)   P4 (-157.5), each differential
        [limiter] x4   input emitter followers, soft-limiting degenerated pair; 1 and 2 sit 40 mV above 3 and 4
             |  I pair = P1, P3          Q pair = P2, P4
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

Every figure below comes from the transistor schematics with estimated wire loads. The drawn slice of one
core and its trim DAC is signed off on its own (below), but the whole-IP benches do not simulate its
extraction yet (see the last paragraph of this section). The figures were made by the CI script `.ci/run`
on a clean clone of commit 47001b2 on 2026-12-22 (report in `build/signoff/hmix/report.json`, table in
`build/signoff/hmix/spec/table.md`). The corners are tt (2.5 V, 27 C), ss_cold (ss, 2.3 V, -40 C,
passives and HBTs at their worst) and ff_hot (ff, 2.7 V, 85 C, passives and HBTs at their best), and the
mismatch rows use the fixed samples 1 to 3 at each corner.

| Figure | Specification | Worst | Where | Best | Status |
|---|---|---|---|---|---|
| I minus Q phase at 1 MHz, whole IP at its pins | 86 to 94 deg | 92.36 deg | ff_hot | 90.12 deg | met |
| Conversion gain, 2.441 GHz to 1 MHz, I and Q | at least 6 dB | 8.03 dB | ff_hot | 10.82 dB | met |
| IIP3, I and Q | at least -10 dBm | -4.38 dBm | ff_hot | -3.42 dBm | met |
| IIP2 after trim, every sample | at least +35 dBm | 41.0 dBm | ff_hot sample 3 | 81.2 dBm | met |
| IIP2 after trim (stretch) | at least +45 dBm | 41.0 dBm | ff_hot sample 3 | | printed, two points under |
| IIP2 at code 4, before trim (stretch) | none | 34.9 dBm | ff_hot sample 3 | 58.0 dBm | printed |
| I/Q phase error, 2.40 to 2.48 GHz, with mismatch | at most 4 deg | 3.46 deg | ff_hot sample 3 | 0.94 deg | met |
| I/Q gain mismatch | at most 0.3 dB | 0.073 dB | ss_cold | 0.026 dB | met |
| I/Q gain mismatch on each mismatch sample (stretch) | at most 0.3 dB | 0.55 dB | tt sample 3 | 0.005 dB | printed, over |
| Supply current, both rails, tt | at most 20 mA | 13.1 mA | tt | | met |
| Highest HBT collector-emitter voltage | at most 1.5 V | 1.354 V | ss_cold | 1.168 V | met |
| Quartet collector-base forward bias, stress bench (headroom table of the architecture, no row) | at most 0.35 V | 0.47 V | ss_cold | 0.38 V in the steady window | over, listed |
| Start-up of the limiters' common-mode references | at most 20 mV | 0.103 mV | ss_cold | 0.007 mV | met |
| ATEST read-back through the sequencer (own row) | no failed check | 0 failed, ATEST gain 0.79 to 0.85 | every corner | | met |
| DSB noise figure, estimate from .noise (stretch) | at most 15 dB | 5.92 dB | ss_cold | 5.55 dB | met |
| Model against transistors, conversion gain | within 0.5 dB | | | | model not built |
| Sequencer bench, unknown outputs, setup and hold slack, routing | see the specification | | | | not built |

The `iip2` bench gives every reading a pair of runs of its own, one with the tone and one without, on one
fixed 10 ps time grid from t = 0, because at -40 C the shift takes far longer than 20 ns to follow a step of
the code or the tone level. It checks in every run that a -60 dBm tone leaves no shift (floor, as a
fraction of the +35 dBm shift) and that the shift at the far end of the code range grows by 6 +- 0.5 dB
from -30 to -27 dBm (slope). The code is placed at 27 C and 2.5 V from the untrimmed shift and the designed
step of 6.9 uV per code, and held at the corner. `doc/notes/iip2-paired-runs.md` has the method, the
settling records and the grid halving at every corner.

| Point | Codes I / Q | IIP2 after trim, I / Q (dBm) | At code 4, I / Q (dBm) | Slope, I / Q (dB) | Floor, worse channel |
|---|---|---|---|---|---|
| tt, sample 1 | 2 / 6 | 53.1 / 62.7 | 41.7 / 38.7 | 6.07 / 6.06 | 0.0001 |
| tt, sample 2 | 3 / 2 | 52.4 / 71.1 | 48.5 / 38.9 | 6.07 / 6.05 | 0.0010 |
| tt, sample 3 | 3 / 6 | 52.9 / 81.2 | 42.8 / 37.3 | 6.07 / 6.05 | 0.0001 |
| ss_cold, sample 1 | 2 / 7 | 51.5 / 47.4 | 44.2 / 41.8 | 6.12 / 6.06 | 0.0027 |
| ss_cold, sample 2 | 3 / 2 | 69.9 / 70.9 | 46.9 / 41.0 | 6.22 / 6.10 | 0.0009 |
| ss_cold, sample 3 | 3 / 7 | 58.2 / 43.1 | 43.6 / 40.5 | 6.05 / 6.12 | 0.0008 |
| ff_hot, sample 1 | 2 / 6 | 54.3 / 67.2 | 39.8 / 36.9 | 6.05 / 6.04 | 0.0002 |
| ff_hot, sample 2 | 4 / 2 | 57.5 / 63.7 | 58.0 / 37.6 | 6.06 / 6.03 | 0.0002 |
| ff_hot, sample 3 | 3 / 7 | 45.9 / 41.0 | 43.3 / 34.9 | 6.06 / 6.03 | 0.0008 |

`make trim SEED=7` (run on 2026-12-22 on commit f12bbe7, before the level shifters had four-unit pull-ups
and the IIP2 window opened at 80 ns, and not rerun since) printed the
shift at all eight codes. On I it rises from +13.0 uV at code 0 to +67.5 uV at code 7 and on Q it falls
from -2.2 to -74.2 uV, so the best codes are 0 and 0 (39.9 and 54.6 dBm). This sample's untrimmed shifts
(+43.9 and -43.3 uV at code 4) lie beyond the reach of the 40 mV offset, and both nulls fall below code 0.

The trim budget asks that the code's reach cover 3 sigma of the untrimmed spread. It covers about 2.1
sigma at the 40 mV offset, and three attempts have not closed it: a 70 mV offset (29 of 30 one-core seeds
trimmed to +35 dBm, but 2.1 dB of gain and 4.4 degrees of phase error lost at ff_hot,
`doc/notes/trim-offset-cost.md`), the present 40 mV, and a larger K from the Gm stage, which widens the
Gm pair's own offset as fast as it raises K (at most 2.5 sigma, `doc/notes/trim-gm-lever.md`). The row
stays in `signoff/pending` with its best figure.

The drawn slice (`make core`, `signoff run signoff/core.toml` in the same CI run) passes DRC with no error,
LVS, capacitance extraction and its trim reach row (3.91 to 4.50% of Gm imbalance between codes 0 and 7
at the three corners), and its planted strap fault fails LVS. It measures 267.8 by 292.2 um. Its first
layout lost 1.15 dB of gain to its wiring at tt. The members of each differential pair now run a track
apart and their trunks stop just outside the rows they serve, which gives 0.5 dB of it back
(`doc/notes/mixslice-gain-wiring.md`). On two extracted slices the whole IP keeps the gain rows (8.79 dB
at tt, 7.33 dB at ff_hot). Their untrimmed Q IM2 first read 17 to 41 uV low, which was a start-up
transient and not IM2. The DAC's level shifters charged their drawn wiring through 2 uA pull-ups for about
60 ns, and the swing moved the core's bias. With four-unit pull-ups and the IIP2 window from 80 ns, the
extracted slices read within 0.4 uV of the schematic at tt and ss_cold without mismatch
(`doc/notes/mixslice-startup-settle.md`). A run on the extracted slices takes about four times the CPU
time of one on the schematic, so a whole sign-off on them would need about 1,300 CPU-minutes by estimate.
The models configuration therefore still simulates the schematic slices, and the item stays in
`signoff/pending`.

![Drawn slice of one core and its trim DAC](doc/img/mixslice.png)

The planted faults (the exchanged bridge resistors, the exchanged Q quartet inputs and the inverted ATEST
channel select) each failed their row. The last whole `signoff run signoff/hmix.toml`, faults included (CI run of
commit 47001b2), took 82.8 minutes on eight cores
and 494 CPU-minutes (user 29,459 s, sys 156 s), against the 180 CPU-minute ceiling that the
architecture sets. The paired IIP2 bench alone needed about 25 CPU-minutes a point and 210 for its nine
points with 100 ns pairs (CI of 61aa8d1, 427 CPU-minutes in all), and its pairs now take 130 ns, so the
ceiling is out of reach while the row is read from whole-IP pairs (`doc/notes/bench-cpu-budget.md`).
Its verdict was SIGNOFF OPEN: every row that failed is listed in `signoff/pending`.

## Getting started

Build the sequencer image and run the whole mixer at typical:

    make typ

It runs the `top`, `phase` and `iip2` benches at tt at once, echoes each bench's progress with the minutes
since the start, and ends with a summary of gain, IIP3, I/Q phase and gain error, the trim codes and IIP2
after and before trim on mismatch sample 1. On commit 61aa8d1 it took 12.4 minutes and 36 CPU-minutes on
eight cores, shared with the last minutes of a CI run, most of it the 1.05 us transient of `top`, and
printed the figures of the CI run's tt point and sample 1. It was not timed again after the IIP2 pairs
grew from 100 to 130 ns.

Run the tests and the whole sign-off, as CI does:

    make test

`make corners` runs every bench over process, supply and temperature with the fixed-seed mismatch samples.
`make crossings` runs the shortest bench of each block at the four crossings of supply, temperature and
process that sign-off leaves out (`doc/notes/crossings.md`).
`make trim SEED=7` steps both trim codes through all eight values on one mismatch sample at 27 C and 2.5 V and
prints the IM2 shift and IIP2 at each code with the chosen code. `make core` draws the slice of one core and
its trim DAC with `layout/mixslice.py` and runs its own sign-off, `signoff run signoff/core.toml` (DRC, LVS,
capacitance extraction and the trim reach row). `make model` and `make testmode` stop with a message,
because the behavioural model and the sequencer's own testbench are not built yet.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with the XSPICE code models and `ivlng` | every bench, with the sequencer in Icarus through `d_cosim` |
| Icarus Verilog 13 | the sequencer image for `d_cosim` |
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
| IREF | input | 20 uA reference current sunk into the IP |
| LOP, LON | input | LO, 1.20 to 1.24 GHz, 100 ohm differential source, -6 dBm nominal (-9 to -3 dBm) |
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
| `rtl/` | the sequencer in SystemVerilog, its `d_cosim` wrapper and the netlist fragment that runs it in ngspice |
| `benches/` | the sign-off decks (`top`, `noise`), the slice's deck in `benches/core/` and the block benches in `benches/blocks/` |
| `hmix/` | measurement code, the command benches (`phase`, `iip2`, `stress`, `atest`, `startup`), `make typ` (`typ`) and the IM2 budget (`budget`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, their cases, and the planted faults |
| `doc/` | the design review table, the design notes and the picture of the drawn slice |
