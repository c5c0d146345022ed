# Q channel's IM2 null below the middle of the code range

After the Q core's switching offset was moved to limiter 4 (the note "I/Q phase error on fast dies at 2.7 V
and -40 C"), the IIP2 row after trim failed on mismatch sample 12 of slow dies at 2.3 V, VDDL 1.08 V and
85 C, a crossing of the specification's ranges that sign-off did not run. The code placed at 27 C and 2.5 V
on ss was 0 on Q, where the null lay at code -1.2, and the drift of about +11 uV to the hot, low-supply
corner left 20.95 uV and 32.98 dBm against the row's +35 dBm. The row `iip2_ss_hot` now reads that crossing
on samples 1 to 12.

## Cause

Limiter 4, which carried the Q core's offset, drove the slice's L90/L270 ports. Their drawn lines are the
lighter pair (L0 38.2, L180 34.2, L90 34.3, L270 31.0 fF in the extraction), while the I core's raised
limiter drives the heavier L0/L180 pair. Without mismatch at tt, 27 C and 2.5 V, pairs at codes 4 and 3 on
the whole IP placed the nulls as follows (runs from a script outside the repository that drives the `iip2`
bench's own paired runs with the header and cells of `signoff sim signoff/hmix.toml iip2 --corner tt
--samples 0`):

| Circuit | Step I (uV a code) | Null I | Step Q (uV a code) | Null Q |
|---|---|---|---|---|
| Extracted slices, limiter 4 on L90/L270, Q outputs crossed | +8.50 | 3.51 | +7.93 | 2.89 |
| Schematic slices, same wiring | +8.47 | 3.49 | +7.38 | 3.50 |
| Extracted slices, limiter 4 at the length of limiter 1 | +8.49 | 3.51 | +7.17 | 2.86 |
| Extracted slices, limiter 4 on L0/L180, Q outputs straight | +8.51 | 3.51 | +7.59 | 3.58 |

The schematic slices put both nulls at the middle of the range (3.5, between codes 3 and 4), so the drawn
lines move the Q null, and limiter 4's extra 4 mV of offset does not. With the raised limiter on the heavier
lines, as in the I core, the Q null returned to the middle. The runs did not separate which property of
the lines acts, the 3.5 fF between the two pairs or the 3 to 4 fF inside each pair.

## Fix

In `hmix_top` the Q slice takes limiter 4 on its L0/L180 ports and limiter 2 on its L90/L270 ports. That
inverts the Q core's 2LO switching, so its outputs now go straight to BBQP and BBQN. The offset stays on P4,
the limiter lengths, the bridges and the slice are unchanged, and the trim's structure (-7% to +7% in 2%
steps) is untouched. The behavioural model takes Q's switching from limiters 4 and 2 with straight outputs.

## Result

On sample 12 at the failing crossing the `iip2` bench (`signoff sim signoff/hmix.toml iip2 --corner ss_cold
--at temp=85 --samples 12` on the circuit of commit 3c13f80) now places code 0 on I and 6 on Q at 27 C and 2.5 V
and reads 40.1 dBm on I and 40.4 dBm on Q at 2.3 V and 85 C. Over samples 1 to 12 that crossing reads 38.2 dBm
at worst (sample 3, Q at code 7). On sample 1 the bench first stopped, because the step there is about 4.3 uV a
code and neither end of the code range reached the 20 uV that its slope check needs at -30 dBm, so the slope of
such a channel is now read from -27 to -24 dBm (6.13 dB on I of sample 1, which reads 57.0 and 48.5 dBm).

Over samples 1 to 12 at tt (`make nulls`, the same bench on the same circuit), the nulls at 27 C and 2.5 V
average 2.74 codes on I and 3.91 on Q, with a sigma of 1.27 and 1.80 codes. The same draw is a new die for the Q core, because its raised limiter now
meets the other quartet devices' mismatch. Before the change, a pair at the held Q code 0 at that crossing
read 20.86 uV and 33.0 dBm (header and extracted cells as above, the top level of the earlier wiring).
