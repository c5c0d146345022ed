# Operating point of the slice bench at ff_hot

The slice bench (`benches/core/slice_trim.sp`) first ran at all three corners, then failed at ff_hot after the replica was moved to a row of its own: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, and every node came out NaN. The schematic failed in the same way, so the wiring was not the cause.

With `selft=0` on every npn13G2 the same netlist converged at once (reach 3.79 and 3.88%), so the self-heating nodes stop the stepping. The sign-off runs keep self-heating, so the bench now sets `.nodeset` on 15 nodes (the outputs, TA, TB, PREF, the DAC unit bias, VBIAS, GA, GB, EA, EB, CA and CB) near the solution of that run. With them all three corners converge with self-heating on, on the extracted netlist and on the schematic, and give the reach in the layout note.
