# The test buffer turns off slowly

The `stress` bench leaves test mode at 281 ns and drops VDDL at 320 ns, and it reads the IP's own current into ATEST between 335 and 375 ns (figure `atest_current_after_test_ua`). With the first-cut switch pull-ups (0.5u/20u, about 1 uA) the IP still drove 4.7 uA into ATEST in that window at tt, where the block bench of `testbuf` reads under 1 nA once EN has been low for 60 us. The switch gates of the follower drains returned to VCC through the weak pull-ups, so the selected follower kept conducting for a while after EN fell.

The pull-ups are now 0.5u/1u (about 25 uA), sized for the speed of the ATEST readings (see the note on the test buffer low-pass). With them the same window reads 0.16 uA at tt, and the supply current with VDDL at 0 V (13.117 mA) equals that of normal mode (13.123 mA) (`signoff sim signoff/hmix.toml stress --corner tt`, run `build/work/atest/sim_stress`). The other corners were not run, and the time the buffer takes to open is still not measured on its own.
