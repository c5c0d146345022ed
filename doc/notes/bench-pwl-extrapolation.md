# Tone envelopes grew without bound

The first runs of the `iip2` and `stress` benches showed 1.5 V of baseband swing once the RF tone was on, and
the stress transient stopped with a time step too small in the LO buffer at 99 ns.

The tone sources are B sources whose emf is `pwl(time, ...) * sin(...)`. Past its last point, `pwl()` in a B
source extrapolates the last segment instead of holding its value, so a 2 ns ramp to 14 mV went on rising at
7 MV/s. A 30 ns deck with one such source showed 1.19 V at 30 ns where 14 mV was meant.

`hmix.deck.envelope` now ends every envelope with a point at 1 s at the last level, and
`tests/test_benches.py` checks that the last two points hold the level.
