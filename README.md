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
extraction yet. The figures were made by the CI script `.ci/run` on a clean clone of commit 4156f0a on
2026-12-22 (report in `build/signoff/hmix/report.json`, table in `build/signoff/hmix/spec/table.md`).
The corners are tt (2.5 V, 27 C), ss_cold (ss, 2.3 V, -40 C, passives and HBTs at their worst) and
ff_hot (ff, 2.7 V, 85 C, passives and HBTs at their best), and the mismatch rows use the fixed samples 1
to 3 at each corner.

| Figure | Specification | Worst | Where | Best | Status |
|---|---|---|---|---|---|
| I minus Q phase at 1 MHz, whole IP at its pins | 86 to 94 deg | 92.36 deg | ff_hot | 90.12 deg | met |
| Conversion gain, 2.441 GHz to 1 MHz, I and Q | at least 6 dB | 8.03 dB | ff_hot | 10.82 dB | met |
| IIP3, I and Q | at least -10 dBm | -4.34 dBm | ff_hot | -3.38 dBm | met |
| IIP2 after trim, every sample | at least +35 dBm | 38.7 dBm (printed) | ss_cold sample 1 | 86.2 dBm | open, see below |
| IIP2 before trim (stretch) | none | see below | | | printed |
| I/Q phase error, 2.40 to 2.48 GHz, with mismatch | at most 4 deg | 3.49 deg | ff_hot sample 3 | 0.37 deg | met |
| I/Q gain mismatch | at most 0.3 dB | 0.072 dB | ss_cold | 0.025 dB | met |
| I/Q gain mismatch on each mismatch sample (stretch) | at most 0.3 dB | 0.54 dB | tt sample 3 | 0.003 dB | printed, over |
| Supply current, both rails, tt | at most 20 mA | 13.1 mA | tt | | met |
| Highest HBT collector-emitter voltage | at most 1.5 V | 1.354 V | ss_cold | 1.163 V | met |
| Start-up of the limiters' common-mode references | at most 20 mV | 0.103 mV | ss_cold | 0.007 mV | met |
| ATEST read-back through the sequencer (own row) | no failed check | 0 failed, ATEST gain 0.82 to 0.85 | every corner | | met |
| DSB noise figure, estimate from .noise (stretch) | at most 15 dB | 5.92 dB | ss_cold | 5.55 dB | met |
| Model against transistors, conversion gain | within 0.5 dB | | | | model not built |
| Sequencer bench, unknown outputs, setup and hold slack, routing | see the specification | | | | not built |

The `iip2` bench pairs every toned run with an untoned run of the same deck on one fixed 10 ps time grid
and checks in every run that a -60 dBm tone leaves no shift (floor) and that the shift at the far end of the
code range grows by 6 +- 0.5 dB from -30 to -27 dBm (slope); `doc/notes/iip2-paired-runs.md` has the method,
the settling records and the grid halving at every corner. The code is placed at 27 C and 2.5 V from the
untrimmed shift and the designed step of 6.9 uV per code, and held at the corner.

| Point | Codes I / Q | IIP2 after trim, I / Q (dBm) | At code 4, I / Q (dBm) | Checks |
|---|---|---|---|---|
| tt, sample 1 | 3 / 6 | 50.4 / 62.2 | 41.7 / 38.9 | passed |
| tt, sample 2 | 4 / 2 | 48.3 / 78.6 | 48.3 / 38.7 | passed |
| tt, sample 3 | 3 / 6 | 45.0 / 86.2 | 42.7 / 37.4 | passed |
| ss_cold, sample 1 | 2 / 7 | 38.7 / 42.2 | 43.6 / 41.9 | slope on I 5.27 dB |
| ss_cold, sample 2 | 3 / 2 | 41.0 / 50.2 | 46.0 / 40.7 | slope on I 5.16 dB |
| ss_cold, sample 3 | 3 / 7 | 40.0 / 40.0 | 43.0 / 40.7 | passed |
| ff_hot, samples 1 to 3 | 2 / 6, 4 / 2, 3 / 6 | not printed | | pair check |

At ss_cold the slope check fails on two samples, most likely because the readings 40 ns after a code step
had not settled at -40 C, and at ff_hot every sample stopped on the pair check, which refused two runs
whose breakpoints lay 2 fs apart (the check now compares against the usual step). The row stays in
`signoff/pending` after this second attempt. At ss_cold the code held from 27 C gives less IIP2 than code 4
on four of the six cores, which is the drift against temperature that the trim budget has to carry.

`make trim SEED=7` (run on 2026-12-22 with the cells of commit f70e5ec, `build/trim/seed7`) printed the
shift at all eight codes. On I it rises from +13.0 uV at code 0 to +67.5 uV at code 7 and on Q it falls
from -2.2 to -74.2 uV, so the best codes are 0 and 0 (39.9 and 54.6 dBm). This sample's untrimmed I shift
(+43.9 uV at code 4) lies beyond the reach of the 40 mV offset, and its null falls below code 0.

The designed switching offset was first sized at 70 mV for a step of 12 uV per code. A 30-seed record of one
core (`doc/notes/trim-lever.md`) trimmed 29 of 30 cores to +35 dBm at tt and ff_hot with the held code, but
in the whole IP that offset cost 2.1 dB of gain at ff_hot and raised the I/Q phase error with mismatch to
4.39 degrees there, so the offset is now 40 mV. The 3-sigma trim budget is not closed and is listed in
`signoff/pending`.

The drawn slice (`make core`, `signoff run signoff/core.toml` in the same CI run) passes DRC with no error,
LVS, capacitance extraction and its trim reach row (3.91 to 4.50% of Gm imbalance between codes 0 and 7
at the three corners), and its planted strap fault fails LVS. It measures 267.8 by 282.4 um.

![Drawn slice of one core and its trim DAC](doc/img/mixslice.png)

The planted faults (the exchanged bridge resistors, the exchanged Q quartet inputs and the inverted ATEST
channel select) each failed their row. That `signoff run signoff/hmix.toml` took 78.5 minutes on eight cores
and 473 CPU-minutes (user 28278 s, sys 117 s), no better than the first cut's 471 and far over the 180
CPU-minute ceiling that the architecture sets. The paired IIP2 bench costs about 10 to 13 CPU-minutes a
point, the ATEST bench 13 to 16 a run and the `top` bench 9 to 16 a run. This is listed in `signoff/pending`
and in `doc/notes/bench-cpu-budget.md`. Its verdict was SIGNOFF FAIL, because the `iip2` row was not yet
listed as pending in that commit; the commit after it lists the row and changes nothing else that the run
simulates except the pair check's tolerance, which only the ff_hot points of `iip2` reach.

## Getting started

Build the sequencer image and run the whole mixer at typical:

    make typ

It runs the `top`, `phase` and `iip2` benches at tt at once, echoes each bench's progress with the minutes
since the start, and ends with a summary of gain, IIP3, I/Q phase and gain error, the trim codes and IIP2
after and before trim on mismatch sample 1. It took 12.9 minutes on a free machine with eight cores (run of commit fb9813c), most of
it the 1.05 us transient of `top`.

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
