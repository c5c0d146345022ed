# Test buffer low-pass and switch speed

Each baseband output reaches its ATEST follower through 50 kohm of rppd (w 0.5u, l 98.3u) and 1 pF of cap_cmim (25.8u square), a 50 ns time constant. It cuts the 20 MHz IM2 beat by a factor of 6.4 and lets a reading settle to about 5% within 150 ns of a code step. The first cut used 500 kohm and 2 pF (about 1 us), which needs about 3 us per reading and more whole-IP time than any bench can afford.

## Loading of the outputs

The branch carries no DC. At 10 MHz it is 52 kohm, nearly resistive, against the 310 ohm that each output sees from its own 330 ohm load and the 10 kohm external load, so the conversion gain falls by about 0.05 dB, alike on I and Q. At 1 MHz the branch is 167 kohm and mostly capacitive, and the loss is under 0.01 dB. These figures are calculated, not simulated.

## Charge injection

When a drain switch closes or opens, the follower's gate charge changes by about 20 fC, which moves its filter node by about 20 mV with 1 pF and decays with the 50 ns time constant. After one SIDE change the error is still 2.6 to 3.0 mV at 100 ns (block run of the cell alone with fixed inputs, `build/work/atest/tbsw/v50k_ss`, ss_cold). You should therefore toggle SIDE at a fixed rate throughout a measurement, so that every reading sees the same switching history and the injection cancels in the code step. The `atest` bench does this with 30 ns halves.

## Switch opening time

The first cut pulled each switch gate up with a 0.5u/20u PMOS of about 1 uA, and a switch took 100 to 150 ns to open. Until it opens, the previously selected follower keeps conducting and pulls ATEST toward its own input whenever that input is the higher one. With 25 ns SIDE halves and 0.5u/2u pull-ups, the whole-IP bench read an ATEST code step of 0.65 of the pin step (`build/work/atest/v3_tt_40ps`, tt), where the cell's DC gain is 0.84.

The pull-ups are now 0.5u/1u (about 25 uA while pulled down). The pull-downs are 3u/0.45u and the shared Q and N foot is 8u/0.45u. A first try with 0.5u/0.45u pull-ups lost the ratio in the foot at ss_cold, so the Q N selection never closed and ATEST read 0.75 V wrong (`build/work/atest/testbuf_dc2/ss_cold`). The final sizes keep the DC gain at 0.83 to 0.84 at every corner and at ss, 2.7 V, -40 C with VDDL at 1.08 V (`build/work/atest/testbuf_dc3`). The test-mode cell current rises from 0.198 to 0.249 mA at tt.

The table gives the ATEST difference against a 30 mV input step when SIDE toggles with 30 ns halves. The cell runs alone with 330 ohm sources, and each value is read in the last 12.3 ns of each half (runs `build/work/atest/tbper/k`, `l` and `m`).

| Corner | Gain of the step | Difference between +15 and -15 mV readings (mV) |
|---|---|---|
| tt | 0.850 | 0.89 |
| ss_cold | 0.850 | 0.39 |
| ff_hot | 0.845 | 1.93 |

The stronger pull-ups should also shorten the time the buffer takes to turn off after test mode (see the note on the test buffer turn-off). The `stress` bench has not been rerun with them.

Outside test mode a pmos across each 50 kohm resistor now bypasses the low-pass, because a starting tone drove
the 50 ns low-pass and moved the baseband DC for about 200 ns (`testbuf-lowpass-normal-mode.md`). Test mode
opens the bypass with EN, so the readings below are unchanged in kind.
