# The test buffer's low-pass slowed the IIP2 bench

When the low-pass ahead of each test buffer follower was cut from 1 us to 50 ns (50 kohm, 1 pF), the `iip2`
bench's paired shift stopped settling within its first window. A 300 ns pair at tt, seed 1, code 4, with the
tone on from t = 0, read 1.99 uV on I from 50 to 100 ns, 8.76 uV from 100 to 150 ns and 13.10 uV from 250 to
300 ns, a time constant of about 56 ns. The same pair with the 1 us low-pass read 13.37 uV from 50 to 100 ns.
The internal nodes of the cores (tails, Gm bases and emitters, quartet emitters, LO lines) settled within the
first window in both, and only the baseband outputs moved.

Cause: a tone that starts at once puts a 20 MHz beat of about 80 mV onto each output. The low-pass answers a
sinusoid that starts with a decaying exponential, whose current through 50 kohm flows out of the output and
through its 330 ohm load. The decay takes the low-pass's own time constant, and it is of the order of the
beat amplitude times 330 ohm over 50 kohm, tens of microvolts at first. With 500 kohm the same effect was ten
times smaller and twenty times slower, so it did not show.

Fix: outside test mode a pmos across each low-pass resistor (4u/0.45u, gate low while EN is low) cuts the
time constant to a few nanoseconds. In test mode the gate rises to VCC and the 50 ns low-pass works as
before, already charged to the output level. With the bypass, the same pair read 13.59 uV from 50 to 100 ns
against 13.63 uV settled (I) and 14.25 against 14.16 uV (Q). The runs were made on copies of the project's
cells outside the repository. Without VDDL the bypass stays on, which draws nothing.
