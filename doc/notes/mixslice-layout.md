# Mixer slice layout

The drawn leaf `mixslice` is one `mixcore` and one `trimdac`, joined inside the slice at TA and TB. Its schematic `cells/mixslice.sp` instantiates the two cells and includes their files, so the leaf cells stay the source that LVS compares. The layout is written by the KLayout Python script `layout/mixslice.py` with IHP's SG13_dev PCells (npn13G2, rppd, cmim, nmosHV, pmosHV, ptap1, ntap1), one PCell a device, with hand-written straight wiring and vias.

You draw and sign off the slice with `make core`. It runs the layout script into `build/layout/mixslice.gds` and then `signoff run signoff/core.toml` (DRC, LVS, extraction, the trim reach row at three corners and the planted strap fault). For a quick LVS loop, run the script and then `signoff extract signoff/core.toml mixslice`, which takes a few seconds. `layout/mixslice_png.py` redraws `doc/img/mixslice.png` from the GDS.

| Port | Use |
|---|---|
| VCC, GND | supply; GND also ties the substrate through ptap1 cells |
| VDDL | logic rail of the code pins |
| IBCORE, IBDAC | 20 uA into the core and DAC references |
| RFP, RFN | RF, on the TopMetal1 plates of the coupling capacitors |
| L0, L90, L180, L270 | quartet bases |
| D2, D1, D0 | trim code, offset binary |
| OUTP, OUTN | baseband outputs |

Every port except RFP and RFN is labelled on its Metal4 trunk in the top cell.

## Floorplan

The devices sit in 14 rows, each centred on the slice's axis. From the bottom up:

| Row | Content | Matching |
|---|---|---|
| 1 | DAC and core bias nmos, shifter pull-downs | |
| 2 | shifter loads, inverters, steering switches | |
| 3 | DAC current cells, 17 unit pmos of 4u/4u | common centroid U U 2 U 1 U 2 U 0 U 2 U 1 U 2 U U, a dummy at each end |
| 4 | side reference pmos, PREF diode, replica pmos | A B B A, bias pair, A B B A |
| 5 | emitter resistors of row 6 | same order as the devices above |
| 6 | tail sinks (6 a side, Nx=5) with 2 references a side in the middle | A B B A ..., dummies at both ends |
| 7 | tail sinks and references, B first | mirror of row 6, so both sides share one centroid |
| 8 | emitter resistors of row 7 | same order as the devices below |
| 9 | RF coupling capacitors, base feed resistors, degeneration | RFP and RFN mirrored about the four 300 ohm segments |
| 10 | Gm pair, 16 instances of Nx=1 | A B B A repeated four times, dummies at both ends |
| 11 | side A quartet, 16 instances of Nx=2 | 0 90 180 270 270 180 90 0, twice, dummies at both ends |
| 12 | side B quartet | same order |
| 13 | loads, two 660 ohm segments a side | P N N P |
| 14 | Gm base replica and its bias capacitor | |

Dummies have every terminal on GND, so LVS drops them. The counts and sizes of the tail section (side reference pmos, references, sinks and their resistors) come from the `TAIL` table at the top of the script, and must follow `cells/mixcore.sp`.

## Wiring

Between two rows runs a channel of horizontal tracks, Metal3 for nets strapped up on Metal2 and Metal5 for nets strapped on Metal4 (emitters, MIM plates and the Gm collectors). A net that meets in one channel from both rows shares one track there, so most local nets (the sink emitters, CA between the Gm collectors and the side A quartet) need nothing more. Nets with tracks in several channels, and every port, are joined by a vertical Metal4 trunk beside the rows.

The trunks of the seven differential pairs (OUTP/OUTN, CA/CB, GA/GB, EA/EB, L0/L180, L90/L270, TA/TB) are mirrored, one member in each side channel, outside the trunks of the other nets, which are shared out between the two sides. A pair whose channels lie between rows narrower than the slice (the outputs, CA/CB, GA/GB and the LO lines) takes its trunks 2 um outside those rows instead, so its tracks stop there and its wiring is 4 to 8 fF lower. In a channel, the two members of a pair have one empty track between them and one on either side. Adjacent members coupled by 12 to 51 fF over the length of a row, which the antiphase swing doubles, and the gap gives back 0.3 dB of the slice's gain (see the note "The drawn slice lost 1.1 dB of gain to its wiring"). The script checks every pair of straps for spacing before it draws, and gives a shared track that would make two straps collide separate tracks for the two rows.

## Results

`make core` on 2026-12-22 ended SIGNOFF PASS, report in `build/signoff/core/report.json`.

| Check | Result |
|---|---|
| DRC, kit deck and maximal deck | 0 errors (density and antennas not run) |
| LVS, Magic and netgen | match |
| Area | 78,243 um2 (267.8 x 292.2 um) |
| Wiring capacitance, all nets | 1,706 fF |
| Fault `core_strap_wrong_net` | caught by LVS |

| Net pair | Wiring capacitance (fF) |
|---|---|
| OUTP / OUTN | 42.3 / 46.4 |
| RFP / RFN | 5.3 / 5.3 |
| GA / GB | 33.8 / 33.2 |
| CA / CB | 54.0 / 57.4 |
| EA / EB | 100.2 / 106.6 |
| L0 / L180 | 38.2 / 34.2 |
| L90 / L270 | 34.3 / 31.0 |
| TA / TB | 122.7 / 111.4 |

The figures are the sums of the extracted capacitances (to ground and coupling) in `build/signoff/core/netlists/mixslice.spice`. The remaining difference between OUTP and OUTN comes from the order of the other tracks in the two channels the outputs use, and is under 0.3% of the 2 pF output load. L0 carries 8 fF more to ground than L180, as it did before the pairs were spaced, and this was not traced.

## Trim reach

`benches/core/slice_trim.sp` holds the quartets with 0 and 180 on, so side A's current reaches OUTP and side B's reaches OUTN, and reads the two load drops at code 0 and at code 7. The figure `trim_reach_pct` is the imbalance (A minus B over A plus B) at code 7 and minus that at code 0, each printed once. The row runs on the extracted slice without mismatch.

| Corner | Reach (%) | Slice supply current (mA) |
|---|---|---|
| tt | 4.13 | 3.26 |
| ss_cold | 4.50 | 3.18 |
| ff_hot | 3.91 | 3.35 |

The DAC moves 14 uA of the 200 uA that the two side references carry, which is 7% of the tail current. The 75 ohm degeneration between EA and EB carries part of that difference past the Gm pair, and only the share RE / (RE + 2 re) reaches the Gm collectors. At tt, with re about 19 ohm at 1.4 mA a side, the share is 0.67 and the reach at most 4.7%. The measured 4.13% is 12% lower still, which was not broken down. The share grows in the cold and falls in the heat as re does, which is the order the corners show. The row's limits (3.5 to 5%) follow from these shares. At tt and ff_hot the schematic gives the same reach to within 0.0001 of a percentage point, so the wiring does not change it.

## Not covered

The mismatch samples are not run on the slice alone. `signoff/hmix.toml` still simulates the schematics of `mixcore` and `trimdac` with their estimated wire loads, because the whole IP on two extracted slices failed the IIP2 bench's slope check (the note "The drawn slice lost 1.1 dB of gain to its wiring"). No LEF is written.
