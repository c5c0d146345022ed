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
