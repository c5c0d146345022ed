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

Every figure below comes from the transistor schematics with estimated wire loads, none from an extracted
layout yet. They were made by the CI script `.ci/run` on a clean clone of commit e4c4873 on 2026-12-21,
whose `signoff run signoff/hmix.toml` ended SIGNOFF OPEN (report in `build/signoff/hmix/report.json`,
table in `build/signoff/hmix/spec/table.md`). The corners are tt (2.5 V, 27 C), ss_cold (ss, 2.3 V,
-40 C, passives and HBTs at their worst) and ff_hot (ff, 2.7 V, 85 C, passives and HBTs at their best),
and the mismatch rows use the fixed samples 1 to 3 at each corner.

| Figure | Specification | Worst | Where | Best | Status |
|---|---|---|---|---|---|
| I minus Q phase at 1 MHz, whole IP at its pins | 86 to 94 deg | 90.87 deg | ff_hot | 89.92 deg | met |
| Conversion gain, 2.441 GHz to 1 MHz, I and Q | at least 6 dB | 8.23 dB | ff_hot | 10.62 dB | met |
| IIP3, I and Q | at least -10 dBm | -3.80 dBm | ff_hot | -2.58 dBm | met |
| IIP2 after trim, every sample | at least +35 dBm | 37.0 dBm (printed) | ff_hot sample 2 | 84.4 dBm | not judged, see below |
| IIP2 before trim (stretch) | none | 33.5 dBm (printed) | ff_hot sample 2 | 47.7 dBm | not judged |
| I/Q phase error, 2.40 to 2.48 GHz, with mismatch | at most 4 deg | 1.84 deg | ff_hot sample 3 | 0.19 deg | met |
| I/Q gain mismatch | at most 0.3 dB | 0.048 dB | ff_hot | 0.011 dB | met |
| Supply current, both rails, tt | at most 20 mA | 13.1 mA | tt | | met |
| Highest HBT collector-emitter voltage | at most 1.5 V | 1.354 V | ss_cold | 1.152 V | met |
| DSB noise figure, estimate from .noise (stretch) | at most 15 dB | 8.59 dB | ss_cold | 7.95 dB | met |
| Model against transistors, conversion gain | within 0.5 dB | | | | model not built |
| Sequencer bench, unknown outputs, setup and hold slack, routing | see the specification | | | | not built |

The `iip2` bench printed an IIP2 after trim of 37.0 to 84.4 dBm on all nine corner and sample points, but
it stops on its own slope check in eight of them: the shift grows by 3.9 to 7.2 dB from -30 to -27 dBm
where 6 +- 0.5 dB is required, so the bench resolves about 2 uV at its tolerance (reltol 1e-5) and not the
1 uV that the check asks for. Only ff_hot sample 1 passed both checks (40.9 dBm after trim). The row stays
in `signoff/pending` until the bench resolves its shift. The IM2 budget (`doc/notes/im2-budget.md`) shows
that the quartets make the untrimmed IM2 and that the tail code's reach differs from core to core, which is
why the design still needs the second lever that the architecture names.

`make trim SEED=7` (run on 2026-12-21, `build/trim/seed7`) printed the shift at all eight codes: on Q it
falls from 14.6 uV at code 0 to -3.1 uV at code 7 and the chosen code 6 gives 66.8 dBm, on I it stays
between -4.1 and +0.7 uV (50 to 65 dBm).

One time point of the whole circuit costs 6.7 ms of CPU at typical with trapezoidal integration, reltol
1e-3 and 20 ps steps (539 points in a 10 ns run of the whole IP at its pins). The whole
`signoff run` of that CI run, with its two planted faults, took 78.5 minutes on eight cores and 471
CPU-minutes (user 28138 s, sys 107 s), against the 180 CPU-minute ceiling that the architecture sets and
the 240 it never allows. No corner or sample was dropped. The `iip2` bench makes most of it: it needs
reltol 1e-5 to approach its 1 uV resolution, which costs about 30 CPU-minutes for each of its nine corner
and sample points. This is recorded in `doc/notes/bench-cpu-budget.md` and listed in `signoff/pending`.

## Getting started

Build the sequencer image and run the whole mixer at typical:

    make typ

It runs the `top`, `phase` and `iip2` benches at tt at once, echoes each bench's progress with the minutes
since the start, and ends with a summary of gain, IIP3, I/Q phase and gain error, the trim codes and IIP2
after and before trim on mismatch sample 1. It takes about 7 minutes with four free cores.

Run the tests and the whole sign-off, as CI does:

    make test

`make corners` runs every bench over process, supply and temperature with the fixed-seed mismatch samples.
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
