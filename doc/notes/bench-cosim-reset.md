# The sequencer stops after a second analysis

The first `phase` bench stepped the RF and LO through three frequencies with `alterparam` and `reset` in one
ngspice session, and the first `stress` bench ran its supply ramp (`dc`) and its transient in one session.
In every such run the log shows, at the start of the second analysis, `mismatched XSPICE/co-simulator input
counts: 9/0` and `output counts: 11/0` for the `d_cosim` instance of the sequencer. The Icarus image does
not start again, so the sequencer's outputs no longer follow the code pins, and three of the twelve `phase`
runs at the corners stopped after their first frequency (`build/sim/phase`).

Each analysis that involves the sequencer now runs in an ngspice process of its own. `hmix/phase.py` runs
one process for each RF frequency, and `hmix/stress.py` runs the ramp and the transient as two processes.
`hmix.spice.execute` treats the warning as an error, so a deck that meets it again fails.
