# One sign-off run costs too much CPU

The architecture allows 180 CPU-minutes for one `signoff run` of the models configuration with its planted
faults, and never more than 240. The CI run of commit e4c4873 took 471 CPU-minutes (user 28138 s, sys 107 s)
and 78.5 minutes on eight cores. On a machine with two cores the same run would take about four hours and
would not finish within CI's two hours.

Most of the time goes to the `iip2` bench. One whole-IP time point costs 6.7 ms at reltol 1e-3, and the
bench runs at reltol 1e-5, which costs about three times as much per nanosecond, over about 1.1 us of
segments for each of its nine corner and sample points (search, confirmation and corner runs). At reltol
1e-4 the bench's own floor and slope checks failed by far (a run of the bench at tt without mismatch), and at 1e-5 the
slope check still misses in 8 of 9 points, so a looser tolerance is no way out.

No corner or sample was dropped. The way forward is a cheaper IIP2 record: the behavioural model carries
the long records in the plan, and the transistor bench can be kept to the points that the model cannot
stand in for. This stays listed in `signoff/pending`.

## Second attempt

The IIP2 bench now pairs toned and untoned runs on a fixed 10 ps grid at reltol 1e-3 (about 0.6 CPU-seconds
a simulated nanosecond when the machine is free), with one pair to place the code at 27 C and 2.5 V and one
pair at the corner. The CI run of commit 4156f0a still took 473 CPU-minutes (user 28278 s, sys 117 s) and
78.5 minutes on eight cores, with the three planted faults. The benches print no CPU time of their own
except `atest` (801 to 954 CPU-seconds a run), and the ngspice processes seen while the run went on gave
9 to 16 CPU-minutes for each `top` run and 10 to 13 for each `iip2` point. Every process shared the eight
cores with 12 to 25 others during that run, which inflates CPU time against a free machine: a 100 ns pair
took 60 CPU-seconds a run at a load of about 8. The split by bench is therefore
an estimate, and the budget is not met. The bench time-outs were raised (90 minutes for `top` and `phase`,
150 for `iip2`), because at a load of 25 the `top` run at tt did not finish within the default 30 minutes.
