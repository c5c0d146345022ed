# Tester pins on pwl sources stopped the 10 ps runs

The first trial of the tester procedure (`hmix/tester.py`) drove TEST, STROBE, LATCH and SIDE as the `atest` bench does, from pwl voltage sources with 0.2 ns edges, on the `iip2` bench's 10 ps largest step. Both runs of the pair stopped at the first SIDE edge, 601 ns into the run, with "Timestep too small ... trouble with xdut.xslicei.x173", a tail sink of the I core. The log also reported that the VBIC temperature limiting function had received NaN.

## Cause

A pwl source sets a breakpoint at every corner of its waveform. After a breakpoint ngspice takes an order-one step of a tenth of the previous step, 1 ps on a 10 ps largest step, and from there Newton failed at every smaller step. The cause inside the model was not traced. Short runs of 150 ns (SIDE edge at 61 ns, strobe at 100 ns) on the extracted slices at tt, sample 1, untoned, with the procedure's options, gave the following:

| Pin sources | Largest step | Result |
|---|---|---|
| pwl, trtol 1e6 through xtrtol | 10 ps | stopped at the SIDE edge |
| pwl, trtol 1 (ngspice's default with XSPICE devices) | 10 ps | stopped at the SIDE edge |
| pwl, SIDE and STROBE edges of 2 ns | 10 ps | stopped at the SIDE edge |
| pwl, every pin edge 5 ps later | 10 ps | stopped at the SIDE edge |
| pwl | 20 ps | ran, 7,601 points |
| pwl | 40 ps | ran, 4,107 points |
| B source with tanh edges on SIDE alone | 10 ps | passed the SIDE edge, stopped at the strobe |
| B source with tanh edges on all four pins | 10 ps | ran, 15,117 points |

The `atest` bench runs on a 40 ps largest step, and the `iip2` bench steps no pin after t = 0, so neither met this.

## Fix

The procedure drives the four tester pins from B sources whose value is a sum of tanh edges (about 0.4 ns from 10 to 90%). A B source sets no breakpoint, so the grid stays at 10 ps through every pin edge. The only breakpoints left are those of the sequencer's bridges after a strobe or the entry into test mode, which are the same in the toned and the untoned run. The code and tone pins were already constant or B sources.
