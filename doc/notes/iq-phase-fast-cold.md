# I/Q phase error on fast dies at 2.7 V and -40 C

The phase error row with mismatch failed on fast dies at the top of the supply and the bottom of the
temperature range, a crossing that sign-off did not run. Fast transistors with bcs passives and HBTs at 2.7 V,
VDDL 1.32 V and -40 C gave 3.52 degrees without mismatch and 3.89, 3.01, 3.53 and 4.49 degrees on samples 1 to
4 (`signoff sim signoff/hmix.toml phase --corner ff_hot --at temp=-40 --samples 4` on commit 7dadca9 with the
row `phase_error_ff_cold`, which sign-off now runs).

## Cause

The bridges keep the I/Q difference flat against RC spread, but not the 90 degrees inside each core. A bridge
at angle theta moves its phase by sin(2 theta) radians for each unit of relative RC change, 0.38 at 11.25 and
78.75 degrees and 0.92 at 33.75 and 56.25 degrees. The I core's own spacing (P1 to P3) therefore moves by
about +0.54 rad per unit of RC, and the Q core's (P2 to P4) by the same amount the other way. The LO block run
of the `modelphase` bench, which fits each limiter's waveform at the quartet bases, shows it:

| Corner | P1 to P2, P2 to P3, P3 to P4 (deg) | I spacing (deg) | Q spacing (deg) | Model's I - Q (deg) |
|---|---|---|---|---|
| tt | 45.09, 43.66, 44.97 | 88.75 | 88.63 | 89.95 |
| ss_cold | 50.52, 43.49, 39.68 | 94.01 | 83.18 | 87.96 |
| ff_hot | 39.26, 42.54, 50.68 | 81.80 | 93.22 | 92.38 |
| ff_hot at -40 C | 38.85, 42.37, 50.87 | 81.22 | 93.25 | 92.99 |

Without an offset a quartet's two crossing edges move together when its spacing is off 90 degrees, so only the
mean phase of its pair counts, and that is what the bridges hold flat. With the designed switching offset the
raised lines win earlier on one edge and later on the other, by amounts that differ once the spacing is off
90 degrees, and the 2LO phase of the core moves by about the offset times the spacing error. Both cores had
their 0/180 lines raised, so the equal and opposite spacing errors gave equal and opposite phase shifts, which
added up in I minus Q. A quartet model of the fitted waveforms gave the same signs and sizes, and reversing the
Q core's offset alone on the transistors (limiter 4 raised in place of limiter 2) moved the nominal phase error from
3.52 to 1.92 degrees on fast dies at -40 C.

Two smaller residuals remained once the cores had opposite offsets. The spacing of both cores is about 1.3
degrees short at tt, because the drawn slice's 0/180 lines carry 36.2 fF on average against 32.7 fF on its
90/270 lines (L0 38.2, L180 34.2, L90 34.3, L270 31.0 fF in the extraction), which delays limiters 1 and 2
behind the 833 ohm limiter loads. With one offset sign in both cores this common part had cancelled, and now it
does not. The LO amplitude also falls from P1 to P4 (bridge 1 loses least to its load), so the reversed offset
left the I core with more switching offset than the Q core and split the gains by 0.22 dB at ff_hot.

## Fix

| Change | Value |
|---|---|
| Q core's offset | limiter 4 (Q, 90/270) raised in place of limiter 2, so each core takes the offset on the line whose spacing error the other core has the other way |
| Limiter lengths | 29.8u on limiter 1, 30.4u on limiter 4, 24.4u on limiters 2 and 3; limiter 4 sits 4 mV higher for its smaller LO |
| Bridge 3 capacitors | 4 x cap_cmim 2.655u x 2.74u (from 2.6u x 2.685u) |
| Bridge 4 capacitors | 4 x cap_cmim 3.2u x 3.395u (from 3.04u x 3.225u) |

The bridge capacitors lag P3 and P4 by 2 degrees more, which centres each core's own spacing over the
passives' corners. At the limiter inputs at tt the steps are 45.02, 46.97 and 45.03 degrees and the I/Q phase
is 90.05 degrees (`benches/blocks/lophase_ac.sp`). The Q channel's trim step at its pins is now positive like
I's, so the `iip2` bench places codes with +6.9 uV a code on both channels. The offset's size, and so the trim's
reach per code, did not change.

## Result

The `phase` bench on the extracted slices, worst of 2.40, 2.44 and 2.48 GHz:

| Point | Before (deg) | After (deg) |
|---|---|---|
| tt, no mismatch | 0.38 | 0.04 |
| ss_cold, no mismatch | 1.76 | 0.30 |
| ff_hot, no mismatch | 2.23 | 0.36 |
| ff_hot at -40 C, no mismatch | 3.52 | 0.59 |
| ff_hot at -40 C, samples 1 to 4 | 3.01 to 4.49 | 0.44 to 1.28 |
| ff_hot at -40 C, samples 1 to 20 | | 0.14 to 2.98 (sample 12) |

Both columns come from `signoff sim signoff/hmix.toml phase` on the extracted slices, before on commit 6012776
and after on commit abe0b46. The 20 samples ran the command of `make phasecold` on a working tree whose cells
and benches equal that commit apart from comments (97 CPU-minutes). Over the 20 samples the
I minus Q phase spreads by 0.85 degrees rms about its nominal 90.57 degrees, so mismatch, and not the nominal
error, now sets the worst die. The nominal gain mismatch is at most 0.08 dB at these four points. The gain
balance on each sample is not improved: 0.02 to 1.01 dB over the 20 samples, the stretch figure that stays
listed.

Without mismatch the phase error stays small at every crossing of process (ss with wcs passives and HBTs, ff
with bcs), supply and temperature (`signoff sim ... phase --corner CORNER --at temp=T --at vdd=V --samples 0`
on the circuit of commit abe0b46, VDDL at the corner's value):

| Process | 2.3 V, -40 C | 2.3 V, 85 C | 2.7 V, -40 C | 2.7 V, 85 C |
|---|---|---|---|---|
| ss, wcs (deg) | 0.30 | 0.09 | 0.29 | 0.09 |
| ff, bcs (deg) | 0.57 | 0.35 | 0.59 | 0.36 |

## Later wiring of the Q core

Limiter 4 later moved from the Q slice's L90/L270 ports to its L0/L180 ports, with limiter 2 on L90/L270 and
the Q outputs no longer crossed (the note "Q channel's IM2 null below the middle of the code range"). The
offset stays on P4, so the cancellation above holds, but limiter 4 now carries the heavier lines and the Q
core's own spacing at tt grew from 90.96 to 92.87 degrees in the model's fit. Without mismatch the phase error
is now 0.42 degrees at tt, 0.53 at ss_cold and 0.18 on fast dies at 2.7 V and -40 C (`signoff sim
signoff/hmix.toml phase --samples 0` on commit 3c13f80). On samples 5 to 20 of those fast dies it is at most
2.59 degrees (sample 12) and the gain balance reaches 1.07 dB (sample 20), from the command of `make
phasecold` on the same circuit, whose samples 1 to 4 ran out of time on a loaded machine. The tables above
were made before that change, and the other crossings were not run again.
