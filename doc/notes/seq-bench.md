# Sequencer testbench

The `seq` bench checks the test sequencer `hmix_seq` in Icarus Verilog alone, without ngspice. The testbench `rtl/tb/hmix_seq_tb.sv` drives the sequencer's pins the way the production tester does, against a behavioural model of each channel's IM2 at ATEST. Run it from the project's root with:

```
python3 -m hmix.seq
```

The command compiles the testbench and `rtl/hmix_seq.sv` with `iverilog -g2012` into `build/seq` (or `$SIGNOFF_DIR` under sign-off), runs `vvp` and echoes its lines. It then prints the two figures that sign-off judges.

| Figure | Row | Meaning |
|---|---|---|
| `failures` | `logic_bench`, at most 0 | failed checks, a time-out included |
| `unknown_outputs` | `logic_unknown`, at most 0 | output bits seen as x or z |

Every failed check prints one line that starts with `seq: FAIL`, so the count of those lines must equal the sum of the two figures. The command exits non-zero when either tool is missing or fails, when a figure is missing or not a whole number, and when the two counts disagree.

## IM2 model

Each channel shifts its ATEST output pair under a -30 dBm tone by a differential part and a common-mode part. Both are linear in the code that drives the channel (the sequencer's CODEI or CODEQ output, not TCODE).

| Channel | Differential slope | Common-mode slope |
|---|---|---|
| I | 6.2 uV per code | 9.0 uV per code |
| Q | -7.4 uV per code | 8.0 uV per code |

The differential null is set by each run, and the common-mode null lies 3.6 codes from it toward mid-range. SIDE low reads P, which carries half the differential shift plus the common-mode shift, and SIDE high reads N with the other half. The shift of P minus N cancels the common-mode part, so the tester picks the code nearest the differential null, while a reading of SIDE low alone picks a code two to seven steps away. The bench checks both in every run.

## Tester model

At every code the tester reads TCODE, reads ATEST with SIDE low and high, with and without the tone, and keeps the shift of P minus N under the code that TCODE shows. It strobes until it has seen all eight codes, strobes on with wrap until TCODE shows the code of the smallest shift, reads TCODE once more and strobes with LATCH high. It does the same for Q. Where TCODE differs from the code the tester has strobed to, the tester counts a slip and follows TCODE. Each run must end with the expected count of slips and with both codes at the model's null.

| Run | I null | Q null | Strobe fault | Slips |
|---|---|---|---|---|
| mid-range | 2.3 | 5.6 | none | 0 |
| code ends | 0.2 | 6.8 | none | 0 |
| beyond the ends | 7.4 | -0.3 | none | 0 |
| mid-range again | 4.6 | 3.3 | none | 0 |
| lost strobe | 1.7 | 4.2 | first STROBE edge 20 ps ahead of TEST's rising edge | 1 |
| extra edge at the I latch | 3.4 | 6.3 | 1 ns pulse after the last strobe toward I code 3 | 1 |
| extra edge in the Q scan | 5.2 | 2.6 | 1 ns pulse after the third Q strobe | 1 |

Without the TCODE check, the lost strobe and the extra edge before the latch would each hold a code one step (2%) away.

## Other checks

- At every code step, TBEN is high, SELQ selects the stepped channel, TCODE equals that channel's code, and the other code follows its pins in STEP_I and holds the latched I code in STEP_Q while the I pins change.
- In DONE both codes and TCODE hold against six strobes with LATCH high and low and against pin changes.
- With TEST low the codes follow eight pin pairs through strobes, and a return to TEST low inside STEP_Q gives the pins 1 ps later. The next entry starts STEP_I at code 0, and an immediate latch holds I at 0.
- The reset test drives every input from x, sets TEST low and checks all eleven output bits at four strobes with TEST low and at four strobes after TEST rises.

Strobes are 20 ns apart (50 MHz), and LATCH is set 2 ns ahead of the STROBE edge. A watchdog ends the bench after 5000 cycles of 20 ns (the `CYCLE_LIMIT` parameter) and counts a failure. The run of `python3 -m hmix.seq` on the working tree of commit 977284c made 4049 checks in 6.6 us of simulated time, with 0 failures and 0 unknown outputs.

The planted fault `seq_i_not_held` drives CODEI from the counter in STEP_Q. On a copy of that working tree it gave 105 failures and 0 unknown outputs, every failure a check of the held I code in STEP_Q.

## Problems met

- Icarus 13 mishandles an element of a real array, local to an automatic task, passed as another task's output argument. In one call the value was lost (0.0), and in another vvp crashed at the call (segmentation fault in `of_IX_GETV_S`). Pass a scalar and copy it into the array after the call.
- vvp buffers its output, so a crash loses the lines printed before it. Run it under `stdbuf -o0` to see how far a crashing bench got.
- The first version of the one-side check compared each code with the differential best code instead of the one-side best, so it reported code 7 where the model gives 5 (I null 2.3). A separate calculation of both minima from the model's numbers found it.
