# Bridge resistors under the limiter load

Each lattice bridge of `lophase` drives one limiter input follower, about 2 fF at 1.22 GHz with a small negative conductance, plus 4 fF of wire. With the resistors scaled as R = R0 / cos^2(theta) and R0 = 1.92 kohm (2 kohm at 11.25 degrees), the 78.75 degree bridge needs 50 kohm and about 10 fF. Once its capacitor is retuned for the load, its output is 5.4 dB below the 11.25 degree output, far outside the 1 dB allowed. This was found with a lumped model of the loaded lattice before any transistor run.

The fix sets R per bridge. For a small load C_L, retuning costs bridge k about w R_k C_L sin(theta_k) cos(theta_k) of amplitude, and a common load error moves its phase by w R_k C_L cos^2(theta_k). R was chosen in that model to keep the amplitudes within 0.7 dB, the I/Q phase within 0.5 degree for a 20% load error, the buffer's peak bridge current low, and R2 and R3 25% apart so that exchanging them still shows.

| Bridge | Angle (deg) | R (ohm) | C (fF) | Segments |
|---|---|---|---|---|
| 1 | 11.25 | 2080 | 9.05 | 4 x rppd 1u x 1.755u, 4 x cap_cmim 1.175u x 1.175u |
| 2 | 33.75 | 3300 | 22.9 | 4 x rppd 1u x 2.935u, 4 x cap_cmim 1.81u x 1.995u |
| 3 | 56.25 | 4120 | 45.4 | 4 x rppd 1u x 3.74u, 4 x cap_cmim 2.655u x 2.74u |
| 4 | 78.75 | 9950 | 67.4 | 4 x rppd 1u x 9.41u, 4 x cap_cmim 3.2u x 3.395u |

The capacitors of bridges 3 and 4 are 4% and 11% larger than the 45 degree tuning, so P3 and P4 lag by 2 degrees more: at tt the steps at the limiter inputs are 45.02, 46.97 and 45.03 degrees with the I/Q phase at 90.05 degrees. The drawn slice's 0/180 lines carry about 3.5 fF more than its 90/270 lines, which costs each core about 1.3 degrees of its own spacing at the quartet bases, and the rest centres that spacing over the passives' corners (the note "I/Q phase error on fast dies at 2.7 V and -40 C").

The bench `benches/blocks/lophase_ac.sp` loads every output with the real limiter and 4 fF of wire. The table comes from `python3 -m hmix.spice benches/blocks/lophase_ac.sp --corner CORNER` on commit abe0b46.

| Corner | I/Q at 1.20 / 1.22 / 1.24 GHz (deg) | Amplitude spread at 1.22 GHz (dB) | Least emitter current / bias | Buffer VCE peak (V) |
|---|---|---|---|---|
| tt | 90.06 / 90.05 / 90.03 | 0.70 | 0.59 | 1.08 |
| ss_cold | 90.09 / 90.09 / 90.08 | 0.64 | 0.55 | 1.15 |
| ff_hot | 90.15 / 90.13 / 90.11 | 0.79 | 0.62 | 1.00 |
| ss, 2.7 V, -40 C | 90.09 / 90.08 / 90.08 | 0.64 | 0.56 | 1.16 |
| ff, 2.3 V, 85 C | 90.16 / 90.13 / 90.11 | 0.79 | 0.62 | 1.00 |

With the 45 degree tuning and the wire load changed by 1.2 fF either way (20% of the total load) at tt, the I/Q phase is 89.67 and 90.37 degrees. With the 33.75 and 56.25 degree resistors exchanged, it is 115 degrees.

The capacitors must be retuned whenever the limiter input stage or the wire estimate changes, and again on the extracted layout.
