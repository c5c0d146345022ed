# Supply current of each block

The specification allots about 10 mA to the IP: 3 mA to each core, 2.4 mA to the LO path (the `lophase` buffer and the four limiters), and 1.5 mA to the test buffer, the trim DACs and the bias mirrors. The `top` bench prints the current of every block beside the total `icc_ma`, so you can see where the design stands against each share.

## How the bench reads it

The `top` deck holds a bench copy of `hmix_top`, named `hmix_top_split`, in which only the supply nets differ: every block gets its own VCC and VDDL port, and each port is fed from the bench's rails through a 0 V source. Nothing is added inside the IP. The IREF source is fed from the bias port, so the 20 uA reference counts to the bias mirrors. The post-processing takes the mean of each probe over the same window as `icc_ma` (50 ns to 1.05 us, one period of the 1 MHz tone) and refuses the run if the blocks do not add up to the two rails within 0.01%.

The flattening tests compare the copy with `hmix_top` line by line, apart from the supply nets, so a change to the top level that is not carried into the copy fails `make test`. Note that a planted fault patched into `cells/hmix_top.sp` does not reach the copy. A fault that is meant to fail a row of `top` must patch the copy too.

Each slice is one extracted netlist with one VCC port, so its current holds both the core and its trim DAC. The DAC's part is not separated here.

| Figure | Meaning |
|---|---|
| `icc_slice_i_ma`, `icc_slice_q_ma` | each slice, core and trim DAC, VCC and VDDL |
| `icc_lophase_ma`, `icc_limiter1_ma` to `icc_limiter4_ma` | the LO buffer and each limiter |
| `icc_testbuf_ma` | the test buffer, VCC and VDDL |
| `icc_bias_ma` | IREF and the top level's mirrors |
| `icc_logic_ma` | the sequencer's kit cells on VDDL |
| `icc_core_i_ma`, `icc_core_q_ma`, `icc_lo_path_ma`, `icc_support_ma` | each share of the allotment |
| `icc_blocks_ma` | the sum, equal to `icc_ma` |

A line such as `share lo_path: 6.388 mA against 2.40 mA, 3.988 mA over` follows each share.

## Results at tt

The `top` bench at tt in the CI run of commit bdd13d4 gave the figures below on both extracted slices. The blocks sum to 13.112 mA, which equals `icc_ma`.

| Block | Current at tt (mA) | Share (mA) | Over or under (mA) |
|---|---|---|---|
| Slice I, core and trim DAC | 3.244 | 3.0 | 0.244 over |
| Slice Q, core and trim DAC | 3.244 | 3.0 | 0.244 over |
| `lophase` | 1.521 | | |
| Limiter 1 (I, L0/L180, raised) | 1.189 | | |
| Limiters 2 and 3 (Q and I, L90/L270) | 1.245 each | | |
| Limiter 4 (Q, L0/L180, raised) | 1.183 | | |
| LO path | 6.382 | 2.4 | 3.982 over |
| Test buffer (off in normal mode) | 0.000 | | |
| Bias mirrors with IREF | 0.242 | | |
| Sequencer cells | 0.000 | | |
| Test buffer, DACs and bias | 0.242, DACs inside the slices | 1.5 | 1.258 under |
| Total | 13.112 | 9.9 | 3.212 over |

The LO path carries nearly all of the excess. The plan already gives it 4.3 mA (1.5 mA for the buffer and 0.7 mA for each limiter), 1.9 mA over its share. Each limiter then draws 1.18 to 1.25 mA instead of 0.7 mA, which adds another 2.0 mA. Most of that is the current of the VBE multiplier that sets the limiter's load common mode, because the multiplier takes whatever the lower load halves pass (see the note "Limiter design"). Limiters 2 and 3 draw 56 to 62 uA more than the raised limiters 1 and 4, which fits their shorter multiplier resistor: it sets a lower reference, so the lower load halves pass more current.

Each slice is 0.24 mA over 3 mA, and that includes its trim DAC. The DAC's own part is small: a one-off DC run of the schematic `trimdac` at tt, code 4, with both tail nodes held at 0.9 V (folder `/tmp/stresstop/dac_dc`), drew 34 uA from VCC besides its 20 uA bias input and nothing from VDDL. Each core therefore draws about 3.21 mA, and the support share with both DACs about 0.31 mA. The support share is well under its 1.5 mA, because the test buffer is biased only in test mode.

## Cost of the bench

The run gave an analysis time of 539.0 s (now printed as `analysis_s`, 539.3 s of user time under `/usr/bin/time`) for 53,085 time points on the extracted slices with KLU. That is within the 700 CPU-seconds a run that the bench's share of the sign-off allows, so the step (20 ps) and the window were left as they were.

In the whole sign-off of commit fc91600 (a clean clone, eight cores shared by every bench) the three `top` runs
printed analysis times of 1,061 to 1,275 s, while the run's total CPU time less that of every other bench left
about 2,190 CPU-seconds for the three `top` runs and the three `noise` runs together, about 720 a `top` run.
ngspice's analysis time therefore follows the wall clock on a loaded machine, and the bench prints it as
`analysis_s`, not as CPU time.
