# The test buffer turns off slowly

The `stress` bench leaves test mode at 281 ns and drops VDDL at 320 ns. Between 335 and 375 ns the IP still
drives 4.7 uA into ATEST at tt (`signoff sim signoff/hmix.toml stress --corner tt`, figure
`atest_current_after_test_ua`), where the block bench of `testbuf` reads under 1 nA once EN has been low
for 60 us. The switch gates of the follower drains return to VCC through pull-ups of about 1 uA, so the
selected follower keeps conducting for a while after EN falls.

The supply current with VDDL at 0 V is the same as in normal mode, so the buffer's bias does come back off.
How long ATEST takes to open has not been measured, and the pull-ups have not been changed. This stays
listed in `signoff/pending`.
