# Gm forward bias over the row under strong RF with the LO offset

With the LO offset in place, `core_headroom.sp` at ss_cold (0.16 V of LO a side and two -20 dBm tones) reads 0.36 V of Gm collector-base forward bias, over the headroom table's 0.35 V. It read 0.31 V before the offset (run `head_ss_r3`). While the 90/270 quartet devices conduct, their bases sit half the offset (35 mV) under the default LO_CM and pull the quartets' common emitters, which are the Gm collectors, down with them. At -30 dBm the forward bias stays at 0.29 V (run `build/work/trim/head/core_tt_ss_cold`).

No fix is in place. Raising only the 0/180 lines would keep the Gm's forward bias where it was but add the whole offset to the quartets' forward bias, which is already over the row in the same run (0.48 V, see the note on quartet forward bias). A smaller offset or a higher mean LO_CM at ss_cold would help, both at a cost described in the note "The LO offset costs more gain and phase than planned" and the headroom table.
