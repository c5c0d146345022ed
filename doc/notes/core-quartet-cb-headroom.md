# Quartet collector-base forward bias under two -20 dBm tones

The headroom table of the architecture (section Operating point and headroom) budgets the quartet collector-base forward bias at the LO peak against the core's output common mode. Under two -20 dBm tones the 1 MHz and 2 MHz baseband swing at each output is about 0.28 V peak, so the output dips that far below its common mode while the LO peaks. In `benches/blocks/core_headroom.sp` at ss_cold (run `build/work/core/head_ss_r3`) the quartet forward bias reaches 0.45 V against the 0.35 V row, while the Gm forward bias is 0.31 V. Shifting LO_CM cannot fix both, because their sum (0.77 V) is over the 0.70 V that the two rows allow together at 2.3 V and -40 C.

This is not fixed in the first cut. The options are a lower Gm emitter level (less tail sink degeneration, so the sinks keep their VCE), a smaller LO swing at -3 dBm (harder limiting, which R11 argues against), or a lower load drop (less gain). Note that a forward bias of 0.45 V on the collector-base junction at -40 C passes negligible current, so the row may also be restated for the baseband swing.

The architecture now bounds the forward current rather than the voltage: 0.35 V at 85 C, and at a colder
corner the bias at which the kit's npn13G2 card passes the same base-collector current. A DC sweep of the
junction (Nx 2, collector and emitter at 0 V) gives 0.489 V at 27 C and 0.645 V at -40 C, the same with the
typ, wcs and bcs cards. Read from the whole-IP `stress` waveforms of the CI run of commit bdd13d4, the worst
forward bias is 0.448, 0.290 and 0.111 V at ss_cold, tt and ff_hot, each under its corner's bound, so the
remedies above are not needed.
