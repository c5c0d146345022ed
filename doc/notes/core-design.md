# Mixer core

The core is a degenerated Gm pair under two emitter-coupled quartets. Each Gm device is 8 npn13G2 instances of Nx=1, with 75 ohm of rppd between the two emitter nodes in four 300 ohm segments. Each side has its own tail sink of 12 instances of Nx=5, each with its own emitter rppd, mirrored at a ratio of 15 from four diode-connected Nx=1 references, each with its own rppd. The references run at the sinks' current density (about 23 uA per emitter unit), so the ratio is set by emitter area and resistance alike and does not move with temperature. The reference of side A takes 93 uA from four sg13_hv pmos devices that mirror IB, plus the TA current, and side B likewise with TB. Each quartet position is 4 instances of Nx=2. On the side A quartet the 0 and 180 degree collectors go to OUTP and the 90 and 270 degree collectors to OUTN, and side B is the other way round. The loads are 330 ohm of rppd to VCC, two 660 ohm segments a side.

The RF enters through 1 pF of cap_cmim on each side. The Gm bases are fed through 5 kohm from a replica, one diode-connected Gm instance on a 3.9 kohm resistor carrying 93 uA, so the Gm emitters sit near 0.33 V at every corner and the tail sinks keep about 0.2 V of VCE.

| Port | Use |
|---|---|
| VCC, GND | supply |
| IB | 20 uA sourced into the pin, diode-connected sg13_hv nmos |
| RFP, RFN | RF, AC-coupled |
| L0, L90, L180, L270 | quartet bases from two limiters |
| TA, TB | trim current into the side references, at 0.90 V (tt) |
| OUTP, OUTN | baseband outputs |

## Results

`benches/blocks/core_tt.sp` drives one core and two limiters with the LO at 0.1 V a side (through 1.5 kohm) and a -30 dBm tone at 2.441 GHz from 100 ohm, at code 4 (TA 8 uA, TB 6 uA). The gain is the 1 MHz output amplitude over the 2.441 GHz amplitude at the pins, both folded over 0.3 to 1.3 us. The current is that of the whole bench, two limiters included.

| Corner | Gain (dB) | Output CM (V) | LO_CM (V) | Current (mA) | Worst VCE (V) | Gm CB forward (V) | Quartet CB forward (V) | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 9.65 | 2.012 | 1.790 | 5.68 | 1.21 | 0.00 | 0.03 | core_tt_r3 |
| ss_cold | 10.71 | 1.783 | 1.687 | 5.18 | 1.31 | 0.26 | 0.18 | core_ss_r3 |
| ff_hot | 8.51 | 2.243 | 1.896 | 6.26 | 1.12 | -0.25 | -0.11 | core_ff_r3 |

`benches/blocks/core_headroom.sp` is the same deck with the LO at 0.16 V a side and two -20 dBm tones at 2.441 and 2.442 GHz.

| Corner | Worst VCE (V) | Quartet VCE (V) | Gm VCE (V) | Gm CB forward (V) | Quartet CB forward (V) | Least tail sink VCE (V) | Run |
|---|---|---|---|---|---|---|---|
| ss_cold | 1.34 | 1.09 | 0.80 | 0.31 | 0.45 | 0.21 | head_ss_r3 |
| ff_hot | 1.18 | 1.13 | 1.16 | -0.20 | 0.11 | 0.18 | head_ff_r3 |
| ss, 2.7 V, -40 C | 1.35 | 1.23 | 1.04 | 0.08 | 0.33 | 0.21 | head_ss_2v7_r3 |
| ff, 2.3 V, 85 C | 1.18 | 0.99 | 0.92 | 0.04 | 0.24 | 0.18 | head_ff_2v3_r3 |

The worst VCE belongs to the limiter pair or its input followers at every corner run, never to the core. The quartet forward bias at ss_cold is over the 0.35 V row, because the baseband swing under two -20 dBm tones is not in the headroom table (see the note on quartet forward bias).

## Tail matching

The tail sinks and their references set most of the random tail imbalance that the trim DAC must null. The first cut had one Nx=1 reference, one pmos side reference and five Nx=3 sinks a side, and its null of the Gm balance spread by 2.54% on the DAC's scale over 30 seeds. The kit draws 10% of emitter area for each npn13G2 instance whatever its Nx, and the emitter rppd (about 0.1 V of drop, 4.2 kohm in each reference and 0.84 kohm in each sink) divides the resulting VBE error by about 4.7. Four references and twelve sinks a side cut the tails' share of the null from about 1.4% to 0.9%, and the null's spread to 1.72% over 100 seeds (the note "Gm offset against the trim range"). The Gm pair now sets most of what is left. The emitter drop cannot grow, because the sinks keep only about 0.2 V of VCE at ss_cold.

| Device | Count a side | Size | Current each |
|---|---|---|---|
| pmos side reference | 4 | sg13_hv_pmos 21.5u / 1u, 4 fingers | 23 uA |
| tail reference | 4 | npn13G2 Nx=1 on rppd 0.5u x 7.87u | 23 uA plus a quarter of the trim current |
| tail sink | 12 | npn13G2 Nx=5 on rppd 2.5u x 7.78u | 116 uA |

The reference resistor is 1% longer than the sinks' because the edge term of the narrower rppd gives it slightly more resistance per square. Without mismatch the tails sum to 2.90 mA at every code, as in the first cut.

## Results with the LO offset

The same two decks were run with the tails above and with the limiters' LO offset of the note "IM2 trim lever" at its first sizing of 70 mV (the 0/180 limiter at multiplier_length 31.8u, the 90/270 limiter at 22.4u), in copies of the decks under `build/work/trim/head/` whose only other change is the name of the first reference emitter node. The runs are `build/work/trim/head/DECK_CORNER`.

| Deck, corner | Gain (dB) | LO_CM 0/180 / 90/270 (V) | Worst VCE (V) | Gm CB forward (V) | Quartet CB forward (V) | Least tail sink VCE (V) |
|---|---|---|---|---|---|---|
| core_tt, ss_cold | 10.19 | 1.721 / 1.651 | 1.33 | 0.29 | 0.23 | 0.23 |
| core_tt, ff_hot | 7.55 | 1.930 / 1.862 | 1.12 | -0.23 | -0.07 | 0.20 |
| core_headroom, ss_cold | 9.50 | 1.720 / 1.650 | 1.35 | 0.36 | 0.48 | 0.22 |
| core_headroom, ff_hot | 6.87 | 1.929 / 1.862 | 1.19 | -0.15 | 0.13 | 0.19 |

At -30 dBm every figure stays inside the headroom table. Under two -20 dBm tones at ss_cold the Gm collector-base forward bias reaches 0.36 V, against 0.31 V without the offset and the table's 0.35 V, because the lower 90/270 lines pull the quartets' common emitters down by half the offset while those devices conduct. The quartet forward bias there (0.48 V) was already over the row before the offset (see the note on quartet forward bias).

## Differences from the headroom table

The kit's VBE for 187 uA in one Nx=1 instance is 0.81 V at tt and 27 C, 0.88 V at ss_cold and 0.75 V at ff_hot, about 50 mV under the table's figures. LO_CM rises 0.61 V per volt of VCC and about 0.6 V per volt of VBE, rather than 0.5 and 1.0.
