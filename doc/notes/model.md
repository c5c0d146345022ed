# Behavioural model

The model (`model/hmix_model.va`) describes the whole IP at its pins in continuous time, one equation a line.
OpenVAF compiles it, and no event operator is used. It covers normal operation: the test pins, TCODE and ATEST
are not modelled, so a tester procedure on the model reads the baseband pins.

## Equations

The LO pins are terminated in 100 ohm. The quadrature of the LO comes from its derivative at the fitted
frequency `flo`, y = -(dx/dt) / (2 pi flo), and each limiter output at the quartet bases is a rotation of the
normalised LO, with a fundamental a1, an in-phase third harmonic a3, a phase ph and a common mode cm:

    u_k = a1_k cos(theta + ph_k) + a3_k cos(3 (theta + ph_k)),   line P = cm_k + u_k,  line N = cm_k - u_k

A quartet steers its current as the exponentials of its four bases, so the 2LO switching of a channel whose
0/180 lines come from limiter p and whose 90/270 lines come from limiter q is

    S = tanh((cm_p - cm_q) / (2 vq) + (ln cosh(u_p / vq) - ln cosh(u_q / vq)) / 2)

with I on limiters 1 and 3 and Q on limiters 4 and 2, as `hmix_top` wires the slices' L0/L180 and L90/L270
ports. The common-mode difference (the designed switching offset of about 40 mV, raised on L0/L180 in both
slices) gives S its DC part d, positive in both channels. The Gm collector difference of each core is

    i_gm = imax tanh(gm v / imax) + (g2_c + g2_step (code - 3.5)) v^2 + idc_c + idc_step (code - 3.5)

with v the RF at the pins and imax = sqrt(gm^3 / (3 g3)), so that g3 is the cubic term and the current
saturates instead of folding back. The switched current is ksw_c S i_gm + q2_c v^2, where q2 is the quartets'
own second-order term, which no code reaches and which is zero without mismatch. Each output pin has its load
rl to VCC, its capacitance co and a quartet current iside plus or minus half the switched current, with both
cores' outputs straight to their pins as in `hmix_top`. The IM2 shift at baseband is therefore d ksw (g2 + g2_step
(code - 3.5)) <v^2> times the load, plus the quartet term, and the DC output offset per code is d ksw
idc_step times the load.

## Block runs and fit

The `model` command bench runs the blocks at the corner that sign-off hands over, on the extracted slices,
and fits every parameter (`hmix/model.py`). `make model` runs it at tt through `signoff sim` and prints each
parameter with its run.

| Run | Circuit | Parameters |
|---|---|---|
| `lo` | whole IP at its pins, LO at -6 dBm, no RF, 70 ns at 10 ps, read over 45 to 70 ns | a1, a3, ph, cm of each limiter, output level, supply current (irest) |
| `slice_dc` | one slice with the top level's IREF mirror, quartet bases from DC sources 0.3 V apart, outputs held at the IP's level; the base split swept at codes 0 and 7, and the operating point at every code | vq (fit of tanh(split / 2 vq) to the code difference), idc_step and idc |
| `slice_out` | the same slice, outputs free, 1 A of AC between them at 1 and 200 MHz | rl, co, iside |
| `slice_tone` | the same slice with static quartets and one RF tone: -20 dBm at 2.46 GHz, toned and untoned at codes 0 and 7 on one 5 ps grid; -30 and -10 dBm at 2.441 GHz | g2_step and g2 from the paired DC shift; gm and g3 from the fundamental at the two levels |
| `slice_switch_i`, `slice_switch_q` | the same slice with its quartet bases driven by the fitted waveforms of the channel's two limiters and a -30 dBm tone at 2.45 GHz | ksw, the converted current at 10 MHz over what the switching equation predicts |
| `input` | whole IP, AC at 2.441 GHz at its operating point | rin, cin |

The fit at tt, from `make model` on the circuit of commit 3c13f80, gave the values below. That run was
stopped by its time-out on a loaded machine after the fit, so its gain record against the transistors did not run.

| Parameter | Value | Parameter | Value |
|---|---|---|---|
| a1 of limiters 1 to 4 | 173.0, 169.1, 165.9, 162.5 mV | ph of limiters 1 to 4 | -61.32, -105.30, -152.07, 161.84 deg |
| a3 of limiters 1 to 4 | -2.38, -3.05, -3.07, -1.86 mV | cm of limiters 1 to 4 | 1.8076, 1.7679, 1.7679, 1.8120 V |
| vq | 28.5 mV | ksw I / Q | 0.976 / 0.975 |
| gm | 16.71 mA/V (16.74 from the AC run) | g3 | 0.0753 A/V^3 |
| g2_step | -0.271 mA/V^2 a code | g2 at mid code | -0.060 mA/V^2 |
| idc_step | 34.4 uA a code | rl, co | 338.0 ohm, 142 fF |
| rin, cin | 5.63 kohm, 84 fF | iside, irest | 1.455 mA, 7.29 mA |

The switching waveforms have a DC part of +0.252 (I) and +0.228 (Q) and a 2LO fundamental of 1.056 and
1.066. Limiter 4 now drives the slice's heavier L0/L180 lines, so its amplitude at the quartet bases is the
smallest and the Q core's own spacing (P2 to P4) is 92.87 degrees against I's 90.75. The slice converting with the fitted waveforms gives 2.4% (I) and 2.5% (Q) less current than the
equation, which ksw carries. The model's DC output offset is about 2.7 mV a code on both channels.

## Against the transistors

The `model` bench runs the gain record twice at the corner: the whole IP on the transistors and the model in its
place, each with the same sources and loads, one -30 dBm tone at 2.441 GHz, the LO at 1.22 GHz, codes 4 and 4,
1.05 us, gain at 1 MHz over the RF at the pins fitted over 0.05 to 1.05 us. The transistors run on the top
bench's 20 ps step, the model on 5 ps: its switching is an algebraic function of time, and at 20 ps its gain
read 0.33 dB low. The RF at the pins is fitted on the simulated points, because linear interpolation onto a
finer grid takes 0.8% off a 2.44 GHz tone sampled every 20 ps, which read as +0.07 dB of gain in the `top`
bench until it was changed in the same way.

The row model_agreement holds the larger of the two channels' gain differences to 0.5 dB. In the CI run of
commit bdd13d4 the transistors gave 8.652 and 8.635 dB on I and Q and the model 8.668 and 8.627 dB, an error of
0.0165 dB, and the model ran the record 203 times faster. The I minus Q phase agrees within 0.5 deg (89.58
against 90.01 deg). In the CI run of commit 8d1b084, before the Q core's offset was reversed, the baseband
waveforms read over 0.05 to 1.05 us agreed in their DC level within 0.11 mV and in their swing within 0.6 mV
of 154 mV, but the model's I output lagged the transistors' by 8.7 deg at 1 MHz, because the model takes the
Gm current from the pin voltage without the phase of the RF coupling and of the switching. No row judges the
absolute phase, and the waveforms of the later run were not compared. The `modelphase`
bench runs the `lo` block run alone and the model with those phases, and prints the model's I minus Q phase,
which the planted bridge fault moves (row model_quadrature_tt).

## Failures met

- The first model had the quadrature node's sign inverted, which mirrored every fitted phase and read the
  I minus Q phase as -90 deg. The model now takes y from the quadrature node as it is.
- With TCODE's 200 fF loads and no test mode in the model, the TCODE nets had no DC path and the operating
  point failed. The model's deck drops those loads.
- A cubic polynomial for the transconductance folded back above about -12 dBm and gave a gain of -3.9 dB at
  -10 dBm. The tanh with the same cubic term saturates.
