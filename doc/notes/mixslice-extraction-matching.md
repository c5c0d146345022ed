# Matching in the extracted slice

The matching of a core rests on separate npn13G2 instances, because the kit draws one mismatch sample for each instance. The whole-IP benches simulate the extracted `mixslice`, so the extraction must keep every drawn instance as a device of its own, and the Gm null must spread no wider on the extracted slice than on the schematic. This note shows both for the layout of commit a55f8fc.

The extracted netlist used here is the `netlists/mixslice.spice` that `signoff sim signoff/hmix.toml stress --corner ss_cold --samples 0` wrote into `/tmp/stresstop/stress_ss1` (a55f8fc, copied to `/tmp/stresstop/mixslice_a55f8fc.spice`). The `top` run in `/tmp/stresstop/top_tt20` wrote the same file, byte for byte.

## Instance counts

`benches/blocks/slice_gm_offset.py` flattens either slice, names every net as the extraction does (`xcore_ca` for `xcore.CA`), and prints the counts by Nx before it simulates.

| Nx | Schematic (`mixcore`, `trimdac`) | Extracted, simulated | Drawn dummies |
|---|---|---|---|
| 1 | 25 | 25 | 2 (`xqgd0`, `xqgd1`, ends of the Gm row) |
| 2 | 32 | 32 | 4 (`xqad0`, `xqad1`, `xqbd0`, `xqbd1`, ends of the quartet rows) |
| 5 | 24 | 30 | 4 (`xqtd00`, `xqtd01`, `xqtd10`, `xqtd11`, ends of the sink rows) |

Every active device is kept as one device. Grouped by the nets of collector, base and emitter (an emitter that serves one device alone counted as its own), the two netlists agree class by class: 8 Gm instances on each side, 12 sinks and 4 references on each tail, 4 instances at each quartet position and the one base replica. No active instance is merged with another.

The dummies are not kept one for one. The layout script draws ten of them with `dummy_npn`, and Magic's flat extraction (`cells/mixslice/flat.spice` of the same run) holds all 91 npn13G2 instances, the ten dummies among them with collector, base and substrate on one net. In the netlist that sign-off simulates, the ten become six instances of Nx 5 with all four terminals on GND. Their emitter area adds up (4 x 5 + 2 x 1 + 4 x 2 = 30 = 6 x 5), so the merge is done by sign-off's netlist writer, not by the layout. The dummies carry no current, so this changes no simulated figure, but the counts by Nx equal the schematic's plus the dummies only in emitter area. Note also that the drawn dummies' emitters connect to nothing (each emitter net in the flat extraction touches its own device alone), although `dummy_npn` names GND for them.

## Gm null spread

The Gm null is measured as in the note "Gm offset against the trim range": the slice at DC at tt, every LO line at the quiet limiter's output common mode (1.7908 V), the supply ramped from 0 V at codes 0, 4 and 7, and the null interpolated between codes 0 and 7 on the DAC's nominal scale. The extraction renames every device, so the script picks the devices by their nets, which the extraction keeps: the Gm devices by collector `xcore_ca`, base `xcore_ga` and emitter `xcore_ea` (and the B side alike), the sinks by collector `xcore_ea` and base `ta` (and B). It refuses a slice in which a group does not hold 8 Gm devices or 12 sinks. The same script runs on the schematic slice, where seed 1 reproduces the core bench's row exactly (-3.33, +1.15 and +4.50% at codes 0, 4 and 7).

Run it on the schematic, and on an extracted netlist from any `signoff sim` out folder (OUT), with

    python3 benches/blocks/slice_gm_offset.py --seeds 100
    python3 benches/blocks/slice_gm_offset.py --extracted OUT/netlists/mixslice.spice --seeds 100

| Quantity | Seeds | Schematic | Extracted |
|---|---|---|---|
| Null sigma (%) | 1 to 30 | 1.67 | 1.67 |
| Null mean (%) | 1 to 30 | +0.24 | +0.31 |
| Null sigma (%) | 1 to 100 | 1.72 | 1.63 |
| Null range (%) | 1 to 100 | -4.87 to +4.76 | -3.18 to +4.14 |
| Gm imbalance at code 4, sigma (%) | 1 to 100 | 1.01 | 0.96 |
| Tail imbalance at code 4, sigma (%) | 1 to 100 | 0.88 | 0.97 |

The runs are in `/tmp/stresstop/gm_sch100k` and `/tmp/stresstop/gm_ext100k` (tt, a55f8fc layout). Over seeds 1 to 30 the extracted spread equals the schematic's, and over 100 seeds it is 5% narrower, well within the 20% that the extraction paragraph of the architecture (Blocks) allows. A seed draws other devices on the two netlists, so the seed-by-seed nulls differ (seed 1 gives -1.05% on the schematic and -0.67% on the extraction), and only the spreads compare. All 100 nulls of both lie inside the DAC's -7% to +7%.

## Operating point at 0 V

Each run ramps the supply from 0 V, and the operating point at 0 V does not always converge. With the kit mismatch models on KLU it failed on schematic seed 99 at ngspice's default gmin factor, and with a gmin factor of 3 on seeds 3 and 5 as well. Sparse with a gmin factor of 3 failed on schematic seed 49 and extracted seed 16. The script therefore sets the default gmin factor for its own deck and repeats a failed seed on Sparse, saying so in its output. Both solvers reach the same DC point once converged. In the runs above only schematic seed 99 was repeated. The older `core_gm_offset.py` has no such retry and takes the sign-off options (KLU with a gmin factor of 3), so it stops on schematic seeds 3 and 5. `slice_gm_offset.py` reproduces its figures on the schematic and serves both netlists, and the two share the reading of the imbalances and the printing of the nulls.

## Stress bench on the extracted names

The `stress` bench reads the collector-emitter voltage of every HBT by the name the extraction gives it (`xdut.xslicei.x151` with its nets such as `xdut.xslicei.xcore_cb`). It stops if a node is missing from a waveform file, if a voltage is not a number, if a run does not reach its end, or if the HBTs it found differ in number from the npn13G2 lines of the cells it walked through. Two faults stopped it on the extracted slices at first, and both are fixed:

| Fault | Cause | Fix |
|---|---|---|
| The supply ramp stopped at 0.06 V ('Timestep too small') | KLU lost the operating point at VCC = 0 V | the ramp, a DC sweep, runs on Sparse |
| No probe for the dummies | their collectors sit on GND, which the bench saved for emitters only | GND reads as 0 V on either terminal |

At ss_cold the run gave `hbt_count = 208` (87 in each slice, 2 in `lophase`, 8 in each limiter), `vce_max_v = 1.3538` on `xdut.xlim4.xqfn` in the transient, and `cpu_s = 430.8` for 116 ramp points and 24,294 time points (`/tmp/stresstop/stress_ss2`, a55f8fc with the gmin factor of 3). The highest voltage inside a slice was 1.135 V (`xdut.xsliceq.x185`, a quartet device from `OUTN` to `xcore_cb`).
