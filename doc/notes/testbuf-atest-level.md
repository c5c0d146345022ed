# ATEST level in test mode

Each baseband output of `testbuf` passes a 500 kohm, 2 pF low-pass (corner near 160 kHz) to the gate of an sg13_hv NMOS source follower biased at 200 uA. The follower's bulk is the substrate, so body effect sets its level about 1 V under the input and its gain near 0.8. You should therefore read ATEST as the difference between the P and N selections and compare shifts, never absolute levels.

The figures below come from `benches/blocks/testbuf_dc.sp` with the inputs at VCC - 0.5 V (10 mV apart) and ATEST loaded by 1 Mohm in parallel with 10 pF. The gain is the ATEST step between two selections over the 10 mV input step.

| Corner | Input to ATEST (V) | Gain | Cell current, test mode (mA) | Cell current, EN low (nA) | ATEST leakage, EN low (nA) | Cell current / leakage, VDDL at 0 V (nA) |
|---|---|---|---|---|---|---|
| tt | 1.00 | 0.82 to 0.83 | 0.81 | 0.5 | 0.4 | 0.1 / 0.01 |
| ss_cold | 1.03 to 1.04 | 0.78 to 0.83 | 0.79 | 0.4 | 0.3 | 0.08 / 0.01 |
| ff_hot | 0.96 to 0.97 | 0.84 | 0.83 | 1.1 | 0.6 | 0.8 / 0.2 |
| ss, 2.7 V, -40 C | 1.09 to 1.10 | 0.78 to 0.84 | 0.81 | 0.5 | 0.5 | 0.07 / 0.01 |
| ff, 2.3 V, 85 C | 0.90 to 0.91 | 0.83 | 0.81 | 0.9 | 0.4 | 0.6 / 0.2 |

With EN low or VDDL at 0 V the followers have no bias and every transmission gate is open. The SELQ and SIDE shifters take their legs from the gated bias, so a high SELQ or SIDE draws nothing outside test mode. The IB current (20 uA) still flows into the reference diode in every mode.
