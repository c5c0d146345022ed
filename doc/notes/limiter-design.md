# LO limiter

The limiter squares one LO phase softly and drives the quartet bases of one core directly. Each input goes through an npn13G2 emitter follower (Nx=1, 100 uA), so the bridge sees only a few femtofarads. The followers are AC-coupled (0.29 pF cap_cmim) into a degenerated emitter-coupled pair, because the pair bases must sit about 0.15 V under LO_CM, which is more than a VBE above the follower emitters at 2.3 V and -40 C. The pair has two Nx=1 instances a side, split 300 uA tails and 300 ohm of rppd between its emitters. Its output pole, 833 ohm against about 130 fF of quartet bases and wiring, sits near 1.5 GHz and keeps the outputs rounded through the 45 degree crossings.

## Common mode

Each collector has 1.39 kohm of rppd to VCC and 2.08 kohm to a reference node VR, which gives the 833 ohm signal load and puts the collector common mode at 0.6 VCC + 0.4 VR minus the 0.25 V load drop. VR is a VBE multiplier set to 1.7 VBE, with a diode in its collector so that no device sees more than about one VBE. The multiplier draws only the current that the lower load halves pass, between 0.2 and 0.6 mA, and needs no bias of its own. It has no second stable state, since its only source of current is the load network. The pair bases are biased 0.15 V under the sensed output common mode by 20 kohm sense resistors and a 10 uA sink.

| Port | Use |
|---|---|
| VCC, GND | supply |
| IB | 20 uA sourced into the pin, diode-connected sg13_hv nmos (0.73 to 0.89 V) |
| INP, INN | LO phase from a bridge, DC near VCC - 0.3 V |
| OUTP, OUTN | quartet bases, OUTP in phase with INP |

| Parameter | Default | Use |
|---|---|---|
| multiplier_length | 27.1u | length of the upper multiplier resistor (xrv1), which sets VR and so LO_CM |

## Offset between the line pairs

The top level gives limiter 1, which drives the I core's L0 and L180 quartet bases, a multiplier_length of 29.8u, limiter 4, which drives the Q core's L0 and L180 quartet bases, 30.4u, and limiters 2 and 3, which drive the L90 and L270 bases of the Q and the I core, 24.4u. Each core's two pairs of lines then sit about 40 mV apart, half above and half below the common mode of the default length, raised on P1 in I and on P4 in Q. The note "I/Q phase error on fast dies at 2.7 V and -40 C" gives the reason for the opposite signs and for limiter 4's extra 4 mV. The first sizing, 31.8u and 22.4u, moved VR by about +0.08 V and -0.08 V and gave about 70 mV, which cost too much gain and phase (see the note "IM2 trim lever"). This offset is the designed switching offset of the IM2 trim (see the note "IM2 trim lever"). A parameter was chosen over two copies of the cell so that the netlist keeps one limiter. Signoff passes it through unchanged: the netlist of run `build/work/trim/top` carries the lengths, and a 20 ns copy of its deck (`build/work/trim/probe_top`) read 63 mV between the I core's line pairs with the first trial lengths of 31.4u and 22.8u.

`build/work/trim/exp/limsweep.sp` sweeps VCC with both lengths in one deck, inputs quiet at VCC - 0.3 V and 100 fF on each output (runs `build/work/trim/exp/limsweep_CORNER`).

| Corner | 0/180 LO_CM at 2.3 / 2.7 V (V) | 90/270 LO_CM at 2.3 / 2.7 V (V) | Offset at 2.3 / 2.7 V (mV) | Both limiters at 2.3 / 2.7 V (mA) |
|---|---|---|---|---|
| tt | 1.700 / 1.949 | 1.633 / 1.877 | 66.9 / 71.9 | 2.25 / 2.69 |
| ss_cold | 1.723 / 1.971 | 1.653 / 1.895 | 70.2 / 76.6 | 2.04 / 2.45 |
| ff_hot | 1.681 / 1.930 | 1.618 / 1.862 | 63.3 / 67.5 | 2.48 / 2.96 |

The offset follows VBE, so it is about 10% larger cold than hot. The multiplier's VCE with the longer resistor is at most 0.72 V (ss_cold, 2.7 V), and VR reaches 1.59 V there, still split between the diode and the multiplier.

## Results

`benches/blocks/limiter_cm.sp` sweeps VCC from 2.3 to 2.7 V with the inputs quiet at VCC - 0.3 V and 100 fF on each output.

| Corner | LO_CM at 2.3 V (V) | LO_CM at 2.7 V (V) | Slope (V/V) | Current at 2.3 / 2.7 V (mA) |
|---|---|---|---|---|
| tt | 1.667 | 1.913 | 0.615 | 1.12 / 1.34 |
| ss_cold | 1.689 | 1.933 | 0.612 | 1.02 / 1.23 |
| ff_hot | 1.650 | 1.896 | 0.616 | 1.24 / 1.48 |
| tt, -40 C | 1.708 | 1.952 | 0.610 | 1.07 / 1.30 |
| tt, 85 C | 1.630 | 1.878 | 0.620 | 1.17 / 1.38 |

LO_CM follows about 0.6 of the VBE change, so it falls 78 mV from -40 C to 85 C. The swing at the quartet bases in the core benches is 0.20 V a side at 0.1 V a side of LO and 0.24 to 0.26 V at 0.16 V a side.

The limiter draws 1.0 to 1.5 mA, against about 0.7 mA in the plan. Most of the excess is the multiplier current, which is the cost of making the common mode rise with VCC through resistors alone.
