# The LO offset costs more gain and phase than planned

The design review, R14, expected the designed switching offset to cost about 0.5 dB of gain for K = 6 uV per %, from a trial with 30 mV that lost about 0.1 dB. With 70 mV between the 0/180 and 90/270 lines, the one-core bench loses 1.38 dB at tt and 1.49 dB at ff_hot, which matches cos(pi d0 / 2) for the d0 of 0.35 that the DC span gives (the note "IM2 trim lever"). In the whole IP at ff_hot the cost is 2.1 dB (gain 8.79 to 6.70 dB on I, runs `build/work/trim/top_nooff_ff_hot` and `build/work/trim/top_ff`), so the conversion gain row keeps only 0.65 dB of margin there.

The offset also moves the I minus Q phase, from 89.93 to 86.58 degrees at ss_cold and from 90.87 to 93.33 degrees at ff_hot (runs `build/work/trim/top_nooff_ss_cold`, `build/work/trim/top_ss`), while at tt it stays at 89.99 degrees. Both corners end within 0.7 degree of the row's limits, so the phase error row with mismatch is likely to fail. The offset should not move the phase of ideal quadrature phases, so it probably magnifies a residual amplitude or edge asymmetry of the LO phases that grows at the corners. This was not isolated. A trial with the Q core's offset reversed (limiter 2 at 22.4u and limiter 4 at 31.8u, run `build/work/trim/top_flipq_ff_hot`) brought the phase back to 91.04 degrees but split the gains to 6.70 dB on I and 7.16 dB on Q, a 0.47 dB mismatch against the 0.3 dB row, so the offset keeps one sign in both cores.

No fix of the gain cost is in place. The choices are a smaller offset with a smaller K, which lowers the coverage of the budget, or a larger second-order Gm current per % of tail imbalance, which raises K without more offset. Until one of them is made, the phase error row with mismatch and the gain rows must be rerun at both corners with the offset in place.

The offset is now about 40 mV (multiplier lengths 29.8u and 24.4u). At ff_hot that gives 8.03 dB of gain, 92.36 degrees nominal and 3.49 degrees of phase error worst over samples 1 to 3, for a step of 6.9 uV per code at tt (`trim-lever.md`, section "Offset reduced to 40 mV"). The reach is about half, so the trim budget's coverage falls to about 2 sigma, which stays open.

The `stress` bench's waveforms in the CI run of 61aa8d1 (-3 dBm LO, two -20 dBm tones, 160 to 195 ns) show such a residual. The phase between the I core's L0 and L90 lines at the LO frequency is 90.3 deg at tt, 95.6 deg at ss_cold and 83.3 deg at ff_hot, and that of the Q core 89.6, 83.9 and 94.3 deg, while the I/Q difference, the mean of the P1 to P2 and P3 to P4 steps, stays at 45.2, 45.3 and 45.1 deg. The bridges keep the I/Q difference flat against RC spread but not the 90 degrees inside each core, and a core whose quartets switch at unequal intervals turns the offset into a phase and gain error of its own. This fits the opposite signs of the phase change at ss_cold and ff_hot, but it has not been confirmed by a run with ideal LO phases.

The phase part is now traced and mended. The residual is each core's own 90 degrees, which the bridges move
by up to 6 degrees at the passives' corners in opposite senses in I and Q, and the two cores now take opposite
offsets so that the shifts cancel in I minus Q (the note "I/Q phase error on fast dies at 2.7 V and -40 C").
The reversed-offset trial above split the gains because the Q core's raised LO was then the smaller one, which
limiter 4's 4 mV of extra offset now corrects.
