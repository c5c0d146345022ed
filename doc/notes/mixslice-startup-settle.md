# The IM2 shift on the extracted slices had not settled

With the whole IP on two extracted slices, the untrimmed Q shift read 17 to 41 uV below the schematic's, and the far-end shift grew by 4.8 to 5.4 dB instead of 6 dB over a 3 dB step of the tone, so the `iip2` bench refused three of six points (see the note "The drawn slice lost 1.1 dB of gain to its wiring"). The circuit's IM2 did not change. The reading came from the window from 50 to 100 ns, and on the extracted slices the shift was still moving there.

## Cause

The sequencer's code lines are undefined at the operating point, so each DAC's level shifters start between states and switch in the first nanoseconds of every run. Each shifted node rose through a one-unit (2 uA) pull-up. On the schematic that node has only its devices' capacitance and switches in a few nanoseconds. In the drawn slice it also carries 34 to 54 fF of wiring, so it took about 60 ns, and its swing coupled into the unit bias, the core's PREF and IBCORE. PREF moves the Gm base bias VBIAS, whose 25 um MIM recovers over tens of nanoseconds, and the Gm bases and emitters follow it. A toned and an untoned run see the same kick, but the tone's IM2 depends on the bias, so their difference carries the transient until it dies away.

## How it was found

Whole IP, tt, no mismatch, code 4 on both channels, -30 dBm at 2.46 GHz, toned and untoned runs on the 10 ps grid (runs in `/work/exp/qim2/runs`, outside the repository). Each figure is the paired shift over the window from 50 to 100 ns.

| Slices (I / Q) | I (uV) | Q (uV) | Run |
|---|---|---|---|
| schematic / schematic | +4.15 | -3.98 | `sch` |
| extracted / extracted | +3.82 | -19.61 | `ext` |
| extracted / schematic | +4.25 | -4.06 | `ext_i` |
| schematic / extracted | +4.23 | -19.62 | `ext_q` |
| schematic / extracted without any wiring capacitance | +4.14 | -3.93 | `q_nocap` |

Removing the capacitance of one group of nets at a time from the Q slice left Q at -19.3 to -22.3 uV for the LO lines, the RF and Gm bases, the tail bases, the Gm emitters, the Gm collectors and the outputs. Removing it from the bias nets brought Q back to -6.6 uV (PREF alone -8.1 uV, VCC -16.4, IBCORE, IBDAC, VDDL and the code pins -14.4). The figure then depended on where the window started: on the extracted slices the shift over 50 ns windows starting 20 to 50 ns after t = 0 ran from -53 to +3.8 uV on I and from +9 to -26 uV on Q, where the schematic stayed within 1.5 uV on I and 3.4 uV on Q. A 300 ns pair then gave:

| Window start (ns) | 50 | 60 | 70 | 80 | 90 | 100 | 150 or later |
|---|---|---|---|---|---|---|---|
| schematic, I / Q (uV) | +4.1 / -4.0 | +4.2 / -3.9 | +4.2 / -3.9 | +4.2 / -3.9 | +4.2 / -3.9 | +4.2 / -3.9 | +4.2 / -3.9 |
| extracted, first layout, I / Q (uV) | +3.8 / -19.6 | +7.9 / -5.2 | +4.5 / -2.6 | +3.7 / -3.0 | +3.7 / -3.1 | +3.6 / -3.1 | +3.6 / -3.2 |
| extracted, four-unit pull-ups, I / Q (uV) | +4.6 / -5.5 | +5.1 / -3.4 | +4.1 / -2.9 | +3.6 / -3.3 | +3.8 / -3.6 | +4.0 / -3.6 | +3.9 / -3.5 |

(`long_sch`, `long_ext`, `long_ext2`.) Settled, the extracted slices read within 0.4 uV of the schematic on both channels. In the untoned run of the first layout, the unit bias swung by 11 mV, PREF by 1.3 mV and VBIAS by 3 mV, and the tail bases held their code's imbalance only after 20 ns; on the schematic VBIAS moved by 0.6 mV.

## Fix

- The level shifters' pull-ups are four units (8 uA) instead of one (`cells/trimdac.sp`, drawn with two more well ties in `layout/mixslice.py`). This costs at most 18 uA more per DAC, while a pull-down is on. The shifted nets of the new layout carry 9 to 42 fF. `make core` still passes DRC, LVS and its row.
- The `iip2` bench opens its first window at 80 ns instead of 50 ns. On the extracted slices the shift is then within 0.3 uV of its settled value at tt. Each pair is 130 ns instead of 100 ns, about 30% more CPU time for the bench.

At ss_cold (2.3 V, -40 C, no mismatch, code 4, runs `ss_sch` and `ss_ext2`) the shift also moves after 50 ns on the schematic, and both read alike from 70 ns on:

| Window start (ns) | 40 | 50 | 60 | 70 | 80 |
|---|---|---|---|---|---|
| schematic, I / Q (uV) | +2.0 / -4.9 | +4.1 / -4.7 | +4.4 / -3.7 | +4.0 / -3.5 | +3.9 / -3.6 |
| extracted, four-unit pull-ups, I / Q (uV) | +2.4 / -5.9 | +4.8 / -4.5 | +4.6 / -3.2 | +4.0 / -3.1 | +3.8 / -3.4 |

## Cost of the extracted slices

A 130 ns run at ss_cold took about 11 CPU-minutes on the extracted slices against 3.6 on the schematic, on the same fixed grid. A whole sign-off on the extracted slices (`.ci/run` on a clean clone of commit 59df485, which was not kept) ran its `iip2` runs at tt at more than 4.7 CPU-minutes each, against about 1.3 on the schematic. Estimated from those rates, the whole run would need about 1,300 CPU-minutes, nearly three hours on eight cores, and it was stopped after 40 minutes. The extra time goes into the coupling capacitors, about 700 in each slice, which join many nets in the circuit matrix. This was not measured further. The models configuration therefore still simulates the schematic slices with estimated wire loads, and the four-unit pull-ups and the 80 ns window are kept there.

The remaining transient comes from the wiring's coupling between the DAC's shifted nets and the core's bias nets (PREF to the unit bias 12.8 fF, IBCORE to a shifted net 4.7 fF). A layout that screens them would let the window open earlier. It was not drawn.

## Code lines defined from the operating point

The sequencer's code lines now sit at the pin code from the operating point on, so the DAC's level shifters no longer switch in the first nanoseconds. One 200 ns pair was run on the extracted slices at tt and at ss_cold, code 4 on both channels, no mismatch, -30 dBm against no tone, on the 10 ps grid with KLU (20,016 time points a run, commit a55f8fc, runs in `/tmp/iip2/settle`, outside the repository). Each figure is the paired shift over the 50 ns window that starts at the given time, and the settled value is the mean of the windows that start from 100 to 150 ns.

| Window start (ns) | 10 | 20 | 30 | 40 | 50 | 60 | 80 | 100 to 150 (settled) |
|---|---|---|---|---|---|---|---|---|
| tt, I / Q (uV) | -68.3 / -26.6 | -0.81 / -4.34 | +3.62 / -3.87 | +4.08 / -3.48 | +3.94 / -3.39 | +3.87 / -3.46 | +3.95 / -3.52 | +3.945 / -3.497 |
| ss_cold, I / Q (uV) | -122.5 / -95.9 | -7.23 / -11.11 | +3.42 / -4.34 | +4.21 / -3.41 | +3.95 / -3.31 | +3.93 / -3.39 | +3.98 / -3.45 | +3.968 / -3.435 |

From 40 ns on, every window lies within 0.24 uV of the settled value on both channels at both corners (the largest is I at ss_cold, +0.24 uV at 40 ns). At 30 ns, I at ss_cold is 0.55 uV and Q 0.91 uV short. The `iip2` bench therefore opens its window at 40 ns, and each run takes 90 ns instead of 130 ns. What remains before 30 ns is the start of the LO and the tone at t = 0, which every run has. The record holds code 4 without mismatch only.

The bench no longer steps its code or its tone level inside a run, because every reading has runs of its own from t = 0. The settling times after a code step (40 ns) and a tone step (20 ns) therefore serve no run, and they were removed with the plan of segments that used them.
