# Start-up bench of the limiter references

Each limiter sets its load common mode from a VBE multiplier that is fed only by the lower load halves (node VR). The `startup` bench (`hmix/startup.py`) shows that every VR comes up to its operating point from a power-up with every node at 0 V. The locked row limiter_startup holds the largest distance at 20 mV at every corner.

## Method

The bench drives the whole IP at its pins (the sequencer in Icarus through `d_cosim`), with the LO at -6 dBm, TEST low and the code pins at code 4. It runs two transients, each in its own ngspice process, with gear integration and a largest step of 50 ps (20 ps bound every step and cost 2.8 times the CPU for the same figures):

| Run | Start | Supplies | Window of the mean |
|---|---|---|---|
| ramp | every node at 0 V (`uic`) | VCC, VDDL, the IREF source and the high code pins ramp linearly from 0 over 100 ns | 250 to 299 ns |
| reference | the operating point | constant | 40 to 89 ns |

Each VR (`v(xdut.xlim1.vr)` to `v(xdut.xlim4.vr)`) is averaged over 60 whole LO periods in its window. The bench prints each level in both runs, each distance in mV and `cm_error_mv`, the largest of the four. The signoff entry lists `cm_error_mv` under `as_printed`, because the distances are genuinely below a millivolt and would otherwise be taken for a value in volts.

## Results

| Run folder | Corner | VR, limiters 1 and 2 (V) | VR, limiters 3 and 4 (V) | cm_error_mv | CPU (s) |
|---|---|---|---|---|---|
| `build/work/atest/sim_startup` | tt | 1.4669 | 1.2893 | 0.028 | 182 |
| `build/work/atest/sim_startup_ss` | ss_cold | 1.5457 | 1.3654 | 0.116 | 186 |
| `build/work/atest/sim_startup_ff` | ff_hot | 1.3877 | 1.2170 | 0.007 | 145 |

The runs used `signoff sim signoff/hmix.toml startup --corner CORNER --out FOLDER`. VR of limiters 1 and 2 sits about 180 mV above that of limiters 3 and 4, because the top level sets their multiplier ratios apart for the designed switching offset. The ramp and the reference agree on the split, which comes from the design and not from a second stable state. These runs were made before the Q core's offset was reversed. In the CI run of commit bdd13d4 the raised limiters are 1 and 4 (VR 1.430 and 1.441 V at tt) and limiters 2 and 3 sit at 1.328 V, with cm_error_mv 0.027 at tt and 0.107 at ss_cold.

The ramp is fast compared with a real supply (microseconds or more), because a slower ramp would cost proportionally more whole-IP time. A slow ramp is close to the DC sweep of VCC from 0 V that the `stress` bench runs.
