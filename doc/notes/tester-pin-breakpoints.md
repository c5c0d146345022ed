# Breakpoints stopped the tester runs on the 10 ps grid

The tester procedure (`hmix/tester.py`) runs the whole IP in test mode on a fixed grid close to the `iip2` bench's 10 ps. Its first runs stopped twice with "Timestep too small ... trouble with xdut.xslicei.x173", a tail sink of the I core, each time where a breakpoint or an event of the sequencer fell on a point of the 10 ps grid. The logs also reported that the VBIC temperature limiting function had received NaN. The failing step inside the model was not traced.

## Pin sources

The first trial drove TEST, STROBE, LATCH and SIDE as the `atest` bench does, from pwl voltage sources with 0.2 ns edges. Both runs of the pair stopped at the first SIDE edge, 601 ns into the run. A pwl source sets a breakpoint at every corner of its waveform, and every corner lay on the grid. With truncation-error control on a 20 or 40 ps largest step the points no longer fall on a fixed grid. Short runs of 150 ns (SIDE edge at 61 ns, strobe at 100 ns) on the extracted slices at tt, sample 1, untoned, gave the following:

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

The procedure therefore drives the four tester pins from B sources whose value is a sum of tanh edges (about 0.4 ns from 10 to 90%). A B source sets no breakpoint, so the grid stays at 10 ps through every pin edge.

## Bridge events on the grid

The first full pair on the B sources (folders `build/tester/trap_sweep_i/on` and `off`) stopped in both runs at 1,952.16 ns, 0.16 ns after the ninth strobe, with the same message. The seven strobes before it and the wrap from 7 to 0 had passed. The same pair on gear (`build/tester/gear_sweep_i`) stopped at the same time, so the integration method was not the cause. Up to the stop the two methods agreed within 0.07 uV on every ATEST shift and within 0.26 uV on every pin shift.

The last point that both runs accepted, 1,952.1584 ns, lies exactly 150 ps after the first grid point past the strobe's 50% crossing. That is where the sequencer's output event falls (50 ps in the input bridge and 100 ps in `d_cosim`), and 10 ps later the code adder starts the ramp of a code line. Every delay of the sequencer's bridges is a multiple of 10 ps, so on a 10 ps grid each event lands on a grid point to within rounding, and the step that ngspice then takes to reach it can be far below the grid. That is most likely what stopped the runs.

The procedure therefore runs on a largest step of 9.7 ps, inside the range of the `iip2` bench's halving record (10 and 5 ps), so that no delay of the bridges is a whole number of steps.
