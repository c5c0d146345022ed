# ATEST level in test mode

Each baseband output of `testbuf` passes a 50 kohm, 1 pF low-pass (50 ns, corner near 3.2 MHz) to the gate of an sg13_hv NMOS source follower. Every follower source sits on ATEST, and a single 200 uA sink on ATEST, mirrored from IB, biases whichever follower has its drain switched to VCC. Two PMOS switches in series select that drain, the first by SELQ (I or Q) and the second by SIDE (P or N). The follower's bulk is the substrate, so body effect sets its level about 1 V under the input and its gain near 0.83. You should therefore read ATEST as the difference between the P and N selections and compare shifts, never absolute levels.

| EN | SELQ | SIDE | ATEST follows |
|---|---|---|---|
| high | low | low | BBIP |
| high | low | high | BBIN |
| high | high | low | BBQP |
| high | high | high | BBQN |
| low | any | any | nothing, every switch open |

A follower whose drain is open carries no current even when its input is higher than the selected one, so the unselected outputs do not pull ATEST.

## Select decode

The switch gates are shifted to VCC without latches. Each gate has a PMOS pull-up that is always on (0.5u/1u) and one NMOS pull-down (3u/0.45u). The I and P pull-downs have EN on the gate and SELQ or SIDE on the source, so they conduct only with EN high and that pin low. The Q and N pull-downs have SELQ or SIDE on the gate and share a foot (8u/0.45u) that EN switches to GND. A pull-down that conducts draws about 25 uA from VCC through its pull-up and sinks it into the SELQ or SIDE driver, which a kit output handles easily. The pull-ups are sized to open a switch within a few nanoseconds (see the test buffer low-pass note), and the pull-downs still win at ss, 2.7 V, -40 C with VDDL at 1.08 V.

EN also switches the source of the sink directly. With EN low or VDDL at 0 V the sink has no path to GND, every pull-down is off and every switch gate rises to VCC, so nothing is biased and ATEST sees only junction and off-state leakage. The VDDL pin is kept in the interface but is no longer used inside the cell.

## Figures

The figures below come from `benches/blocks/testbuf_dc.sp` with the inputs at VCC - 0.5 V (10 mV apart) and ATEST loaded by 1 Mohm in parallel with 10 pF (runs `build/work/atest/testbuf_dc3/CORNER`, with the 50 kohm, 1 pF low-pass and the 0.5u/1u pull-ups). The gain is the ATEST step between two selections over the 10 mV input step. The EN-low and VDDL-at-0-V figures are averages over the last 5 us of a 60 us hold. For VDDL at 0 V the larger of the two starts (every switch closed, every switch open) is given.

| Corner | Input to ATEST (V) | Gain | Cell current, test mode (mA) | Cell current, EN low (nA) | ATEST leakage, EN low (nA) | Cell current / leakage, VDDL at 0 V (nA) |
|---|---|---|---|---|---|---|
| tt | 1.00 | 0.84 | 0.249 | 0.02 | 0.38 | 0.004 / 0.01 |
| ss_cold | 1.03 | 0.83 | 0.230 | 0.01 | 0.29 | 0.01 / 0.02 |
| ff_hot | 0.96 to 0.97 | 0.84 | 0.264 | 0.44 | 0.78 | 0.66 / 0.52 |
| ss, 2.7 V, -40 C | 1.09 | 0.84 | 0.257 | 0.02 | 0.41 | 0.0004 / 0.01 |

The IB current (20 uA) flows into the reference diode in every mode and is not part of the cell current above. About 50 uA of the test-mode current is the two conducting pull-ups of the decode.

## Design notes

The first cut switched the sink's source with a 24 um device, which left 30 mV on the sink's source and cut the follower current to 160 uA at tt. The switch is now 96 um wide (9 to 12 mV) and the sink 42 um, which brings the current to 186 to 206 uA over the corners.

An earlier bench started from `uic`, so the I P filter was still settling at the first reading. It showed a gain of 0.78 at ss_cold for that selection alone, which was a bench error. The bench now starts from an operating point, so every selection reads 0.83 to 0.84.
