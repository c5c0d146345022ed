# Block benches at the crossings of the specification's ranges

Sign-off simulates three corners (tt, ss_cold, ff_hot), which move supply, temperature and every process
corner together. The runs below take the shortest bench of each block to the four crossings that sign-off
leaves out, and to tt as a reference. Every run uses the nominal models (no mismatch, `.option seed=1`), the
sign-off options ahead of each deck's own `.option` line, and one ngspice thread, with at most two ngspice
processes at a time. The cells, the block benches and `hmix/spice.py` are those of commit 4ba77b5, unmodified.

| Point | MOS | HBT | res / cap | VCC (V) | vddl (V) | Temperature (C) |
|---|---|---|---|---|---|---|
| tt | tt | typ | typ / typ | 2.5 | 1.2 | 27 |
| v2p3_hot | tt | typ | typ / typ | 2.3 | 1.08 | 85 |
| v2p7_cold | tt | typ | typ / typ | 2.7 | 1.32 | -40 |
| ss_rcfast | ss | wcs | bcs / bcs | 2.5 | 1.2 | 27 |
| ff_rcslow | ff | bcs | wcs / wcs | 2.5 | 1.2 | 27 |

The runs and the tables come from `benches/blocks/crossings.py`. It builds each deck as `python3 -m hmix.spice`
does (title, corner header from `hmix.spice.header`, kit and cell includes, deck body), runs it through
`hmix.spice.execute`, which fails a run on any ngspice error, and judges each figure against the limit below.
A figure that cannot be read is shown as "not read" and fails the command, as does a failed run. `make crossings`
repeats the runs into `build/crossings` and prints the tables. To choose the folder yourself:

    make rtl
    python3 benches/blocks/crossings.py run --dir FOLDER
    python3 benches/blocks/crossings.py tables --dir FOLDER

Each run gets its own folder `FOLDER/BLOCK/POINT/`, which holds the deck as simulated, its log, `values.json`
with every printed figure and `time.json` with the run's wall time. `run` starts with the five mixcore
transients, which take about 4 to 5 minutes each; every other run takes seconds.

The record below is the run of 2026-12-22 (13:33 to 13:45 UTC) on commit 4ba77b5, whose folders lie in
`/work/exp/crossings/`, outside the repository (the script's default folder is now `build/crossings`):

    make rtl
    python3 benches/blocks/crossings.py run --dir /work/exp/crossings
    python3 benches/blocks/crossings.py tables --dir /work/exp/crossings

All 37 runs completed: 30 bench runs, two reference runs of lophase at the sign-off corners and five operating
points of the mixcore deck. The run took 740 s of wall time and 1377 s of ngspice CPU time on a shared machine.
No figure missed its limit. Every table from the lophase section on, except the list of benches not run, is the
output of `tables` as printed with its run time line, and the paragraphs under the tables are added.

## Limits

A block has few locked rows of its own, so each figure is judged against the nearest row or design figure
that the project states. Figures without one are recorded beside the value the notes give.

| Block | Figure | Limit used | Source |
|---|---|---|---|
| lophase | I/Q phase | 86 to 94 deg | `function` row (the whole IP at its pins) |
| lophase | amplitude spread of the four phases | at most 1 dB | `doc/notes/lophase-bridge-values.md` |
| lophase, mixcore | VCE of any HBT | at most 1.5 V | `vce_max` row |
| limiter | LO_CM at the point's VCC | 1.630 to 1.952 V | envelope of the five runs in `doc/notes/limiter-design.md` |
| limiter | current | 1.0 to 1.5 mA | `doc/notes/limiter-design.md` |
| mixcore | conversion gain | at least 6 dB | `conv_gain` row, applied to the block |
| mixcore | Gm and quartet collector-base forward bias | at most 0.35 V each | headroom table, as quoted in `doc/notes/core-design.md` |
| trimdac | unit current and code steps | 2 uA and 1 unit, within 2% | `doc/notes/trimdac-unit-current.md` |
| trimdac | code without VDDL, from both starts | 4, within 2% | review R8, `doc/notes/trimdac-shifter-default.md` |
| testbuf | ATEST gain | 0.70 to 0.95 | `GAIN_WINDOW` of `hmix/atest.py` |
| testbuf | ATEST leakage, EN low and VDDL at 0 V | under 1 nA | review R8 |
| seq | wrong bits | 0 | `doc/notes/seq-cosim.md` |

Note that the limiter envelope is weak. Its ends are the note's own runs at tt and 85 C (2.3 V) and at
tt and -40 C (2.7 V), which are the v2p3_hot and v2p7_cold crossings again, and they are reproduced
here to the millivolt. LO_CM has no row of its own. What it must do is keep the core's two forward-bias
rows, so the binding check of LO_CM is the mixcore table at the same point.

## lophase (`benches/blocks/lophase_ac.sp`)

| Figure | tt | v2p3_hot | v2p7_cold | ss_rcfast | ff_rcslow | Limit used | Status |
|---|---|---|---|---|---|---|---|
| I/Q phase, worst of 1.20/1.22/1.24 GHz (deg) | 90.03 | 90.12 | 89.91 | 89.68 | 90.41 | 86 to 94 deg, function row | pass |
| Amplitude spread, worst (dB) | 0.78 | 0.79 | 0.77 | 0.91 | 0.66 | at most 1 dB, lophase-bridge-values.md | pass |
| Least buffer emitter current / bias | 0.59 | 0.60 | 0.58 | 0.61 | 0.57 | above 0, buffer never cuts off (no row) | pass |
| Buffer VCE peak (V) | 1.079 | 1.033 | 1.128 | 1.084 | 1.078 | at most 1.5 V, vce_max row | pass |
| Limiter input follower VCE peak (V) | 1.248 | 1.200 | 1.301 | 1.238 | 1.265 | at most 1.5 V, vce_max row | pass |
| Bridge step P1 to P2 at 1.22 GHz (deg) | 45.0 | 45.3 | 44.8 | 39.1 | 50.6 | recorded (45 designed) | recorded |
| Bridge step P3 to P4 at 1.22 GHz (deg) | 45.0 | 44.8 | 45.1 | 50.6 | 39.8 | recorded (45 designed) | recorded |
| Supply current, buffer and bridges (mA) | 1.532 | 1.541 | 1.505 | 1.526 | 1.538 | recorded | recorded |

Run time (wall clock, shared machine): tt 3 s, v2p3_hot 3 s, v2p7_cold 3 s, ss_rcfast 3 s, ff_rcslow 3 s.

| Reference run | I/Q phase at 1.20/1.22/1.24 GHz (deg) |
|---|---|
| lophase at ss_cold | 90.21 / 90.22 / 90.22 |
| lophase at ff_hot | 89.84 / 89.84 / 89.85 |

The reference runs at the sign-off corners agree with `doc/notes/lophase-bridge-values.md`.

## limiter (`benches/blocks/limiter_cm.sp`)

| Figure | tt | v2p3_hot | v2p7_cold | ss_rcfast | ff_rcslow | Limit used | Status |
|---|---|---|---|---|---|---|---|
| LO_CM at 2.3 V (V) | 1.667 | 1.630 | 1.708 | 1.702 | 1.634 | recorded | recorded |
| LO_CM at 2.7 V (V) | 1.913 | 1.878 | 1.952 | 1.950 | 1.879 | recorded | recorded |
| LO_CM at the corner's VCC (V) | 1.790 | 1.630 | 1.952 | 1.826 | 1.757 | 1.630 to 1.952 V, limiter-design.md envelope | pass |
| Slope (V/V) | 0.615 | 0.620 | 0.610 | 0.621 | 0.611 | recorded (0.61 to 0.62) | recorded |
| VR at 2.7 V (V) | 1.396 | 1.314 | 1.485 | 1.426 | 1.372 | recorded (1.59 V highest noted) | recorded |
| Current at the corner's VCC (mA) | 1.232 | 1.167 | 1.295 | 1.280 | 1.190 | 1.0 to 1.5 mA, limiter-design.md | pass |

Run time (wall clock, shared machine): tt 0 s, v2p3_hot 0 s, v2p7_cold 0 s, ss_rcfast 0 s, ff_rcslow 0 s.

The deck sweeps VCC from 2.3 to 2.7 V itself, so the point's VCC only selects where LO_CM and the current
are read (linear between the ends at 2.5 V).

## mixcore (`benches/blocks/core_tt.sp`)

| Figure | tt | v2p3_hot | v2p7_cold | ss_rcfast | ff_rcslow | Limit used | Status |
|---|---|---|---|---|---|---|---|
| Gain (dB) | 9.81 | 8.71 | 10.97 | 8.72 | 10.69 | at least 6 dB, conv_gain row | pass |
| Worst VCE (V) | 1.219 | 1.153 | 1.293 | 1.199 | 1.244 | at most 1.5 V, vce_max row | pass |
| Gm CB forward (V) | 0.013 | 0.049 | -0.012 | -0.045 | 0.068 | at most 0.35 V, headroom table | pass |
| Quartet CB forward (V) | 0.064 | 0.073 | 0.060 | 0.016 | 0.111 | at most 0.35 V, headroom table | pass |
| Least tail sink VCE (V) | 0.210 | 0.196 | 0.226 | 0.169 | 0.247 | recorded (about 0.2 V designed, no row) | recorded |
| Output CM (V) | 2.012 | 1.820 | 2.202 | 2.070 | 1.955 | recorded | recorded |
| LO_CM 0/180 / 90/270 (V) | 1.809 / 1.770 | 1.646 / 1.610 | 1.973 / 1.929 | 1.845 / 1.805 | 1.776 / 1.737 | recorded | recorded |
| LO swing a side (V) | 0.203 | 0.192 | 0.216 | 0.184 | 0.222 | recorded (0.20 V) | recorded |
| Bench current (mA) | 5.69 | 5.49 | 5.90 | 5.70 | 5.66 | recorded | recorded |

Run time (wall clock, shared machine): tt 257 s, v2p3_hot 238 s, v2p7_cold 280 s, ss_rcfast 235 s, ff_rcslow 248 s.

The bench current includes the two limiters. The least tail sink VCE is the transient minimum.

## mixcore operating point (`benches/blocks/core_tt.sp` with `op`)

| Figure | tt | v2p3_hot | v2p7_cold | ss_rcfast | ff_rcslow | Limit used | Status |
|---|---|---|---|---|---|---|---|
| Replica drop, RT (V) | 0.346 | 0.339 | 0.357 | 0.300 | 0.392 | recorded | recorded |
| Replica VBE (V) | 0.787 | 0.726 | 0.852 | 0.794 | 0.781 | recorded | recorded |
| Base feed drop, VBIAS to GA (V) | 0.0092 | 0.0128 | 0.0050 | 0.0143 | 0.0055 | recorded | recorded |
| Gm VBE (V) | 0.809 | 0.753 | 0.869 | 0.817 | 0.802 | recorded | recorded |
| Gm emitters, EA (V) | 0.315 | 0.300 | 0.334 | 0.263 | 0.365 | recorded | recorded |
| Sink emitter drop, STA1 (V) | 0.102 | 0.100 | 0.103 | 0.090 | 0.114 | recorded | recorded |
| Sink VCE, EA to STA1 (V) | 0.214 | 0.199 | 0.231 | 0.173 | 0.252 | recorded | recorded |

Run time (wall clock, shared machine): tt 0 s, v2p3_hot 0 s, v2p7_cold 0 s, ss_rcfast 0 s, ff_rcslow 0 s.

The operating point is the same deck with its transient control block replaced by `op`. The sink figures are
taken at the first sink of side A (STA1). They explain the sink VCE at ss_rcfast (see the findings).

## trimdac (`benches/blocks/trimdac_dc.sp`)

| Figure | tt | v2p3_hot | v2p7_cold | ss_rcfast | ff_rcslow | Limit used | Status |
|---|---|---|---|---|---|---|---|
| Unit current (uA) | 2.022 | 2.013 | 2.033 | 2.015 | 2.030 | 2 uA within 2%, trimdac-unit-current.md | pass |
| Smallest step (units) | 1.010 | 1.005 | 1.016 | 1.007 | 1.014 | 1 unit within 2%, as the unit | pass |
| Largest step (units) | 1.011 | 1.007 | 1.017 | 1.008 | 1.015 | 1 unit within 2%, as the unit | pass |
| Code without VDDL, started at 3 | 4.00 | 4.00 | 4.00 | 4.00 | 4.00 | code 4 within 2%, review R8 | pass |
| Code without VDDL, started at 4 | 4.00 | 4.00 | 4.00 | 4.00 | 4.00 | code 4 within 2%, review R8 | pass |
| IB pin (V) | 1.053 | 1.052 | 1.059 | 1.109 | 0.996 | recorded | recorded |
| Start gates at 1 ns, code 3 / code 4 copy (V) | 0.30 / 2.50 | 0.29 / 2.30 | 0.30 / 2.70 | 0.30 / 2.50 | 0.30 / 2.50 | recorded (bench start states) | recorded |

Run time (wall clock, shared machine): tt 2 s, v2p3_hot 2 s, v2p7_cold 2 s, ss_rcfast 2 s, ff_rcslow 2 s.

## testbuf (`benches/blocks/testbuf_dc.sp`)

| Figure | tt | v2p3_hot | v2p7_cold | ss_rcfast | ff_rcslow | Limit used | Status |
|---|---|---|---|---|---|---|---|
| Gain, I P to I N | 0.838 | 0.828 | 0.845 | 0.833 | 0.842 | 0.70 to 0.95, hmix/atest.py | pass |
| Gain, Q P to Q N | 0.839 | 0.830 | 0.846 | 0.834 | 0.843 | 0.70 to 0.95, hmix/atest.py | pass |
| Gain, I N to Q P | 0.837 | 0.827 | 0.845 | 0.832 | 0.841 | 0.70 to 0.95, hmix/atest.py | pass |
| Input to ATEST, I P (V) | 1.002 | 0.963 | 1.036 | 1.059 | 0.943 | recorded (about 1 V) | recorded |
| Cell current, test mode (mA) | 0.276 | 0.245 | 0.319 | 0.262 | 0.289 | recorded | recorded |
| ATEST leakage, EN low (nA) | 0.384 | 0.364 | 0.440 | 0.354 | 0.454 | under 1 nA, review R8 | pass |
| ATEST leakage, VDDL at 0 V, worse start (nA) | 0.013 | 0.118 | 0.012 | 0.013 | 0.057 | under 1 nA, review R8 | pass |
| Cell current, EN low (nA) | 0.019 | 0.086 | 0.018 | 0.017 | 0.062 | recorded (0.01 to 0.44 nA noted) | recorded |
| Cell current, VDDL at 0 V, worse start (nA) | 0.004 | 0.150 | 0.001 | 0.004 | 0.055 | recorded (up to 0.66 nA noted) | recorded |
| Start gates at 1 ns, closed / open copy (V) | 0.50 / 2.50 | 0.34 / 2.30 | 0.82 / 2.70 | 0.45 / 2.50 | 0.56 / 2.50 | recorded (bench start states) | recorded |

Run time (wall clock, shared machine): tt 6 s, v2p3_hot 6 s, v2p7_cold 6 s, ss_rcfast 6 s, ff_rcslow 6 s.

## Sequencer (`benches/blocks/seq_cosim.sp`)

| Figure | tt | v2p3_hot | v2p7_cold | ss_rcfast | ff_rcslow | Limit used | Status |
|---|---|---|---|---|---|---|---|
| Wrong bits at 28 check points | 0 | 0 | 0 | 0 | 0 | 0, seq-cosim.md | pass |
| STROBE to TCODE (ps) | 291 | 308 | 278 | 321 | 276 | recorded (290 ps noted) | recorded |

Run time (wall clock, shared machine): tt 12 s, v2p3_hot 12 s, v2p7_cold 12 s, ss_rcfast 12 s, ff_rcslow 12 s.

The sequencer image was built by `make rtl` from the same commit just before the run. The kit buffers run
from vddl, so this deck sees the logic rail and the MOS corner only.

## Findings

No figure missed, so no cell change is proposed. Every figure of the bench tables is the same as in the
previous record of these crossings, made on commit 2847a00 with the same cells and benches, and of the
operating point only the replica drop at tt moves, to 0.346 V from 0.347 V. Three results are
closer to a limit or a recorded value at a crossing than at any sign-off corner, and you should keep them in
view.

The phase network is furthest from quadrature at the two mixed process points, 89.68 deg at ss_rcfast and
90.41 deg at ff_rcslow, against 89.84 to 90.22 deg at the sign-off corners. The sign of the error follows the
bridges' RC (low RC gives less than 90 deg, as at ff_hot). At ss_cold and ff_hot the HBT corner most likely
moves the limiter followers' load in the direction that partly cancels this residual, and at the mixed points
it adds to it (the follower load was not read on its own). The amplitude spread at ss_rcfast is 0.91 dB,
0.09 dB under its limit. Neither is a miss, but the phase error with mismatch is 3.49 deg at ff_hot against
4 deg. The `phase` bench with mismatch samples 1 to 3 at ss_rcfast and ff_rcslow would show whether the extra
0.2 to 0.4 deg of nominal error survives there. It was not run.

The tail sinks keep the least VCE at ss_rcfast, 0.169 V in the transient against 0.196 to 0.247 V at the other
points and 0.18 to 0.21 V in the notes' headroom runs. The operating point of the same deck shows why. The Gm
emitters follow the replica's drop, 93 uA from the pmos mirror through 3.9 kohm of rppd, which falls from
0.346 V (tt) to 0.300 V with rppd 10% low and about 4% less mirror current at ss. The base current of the wcs
HBTs takes another 5 mV in the 5 kohm base feed (0.009 to 0.014 V), and the VBE rise of the replica and of
the Gm devices cancels to 1 mV. The Gm emitters fall from 0.315 to 0.263 V, but the sink emitter drop falls
only from 0.102 to 0.090 V, so the sink VCE falls from 0.214 to 0.173 V. There is no row for it, and the gain
at ss_rcfast (8.72 dB) is still above that of ff_hot in the notes (8.51 dB). If a sink VCE row is written,
this crossing belongs in it, together with `core_headroom.sp` at ss_rcfast, which was not run.

At v2p3_hot the quartet bases sit lowest (1.646 and 1.610 V) and the output common mode is 1.82 V, yet the Gm
forward bias is only 0.049 V at -30 dBm, because the hot VBE lowers the Gm bases by as much. The worst VCE
of any point is 1.301 V (limiter input followers, v2p7_cold, lophase bench), under the 1.5 V row.

## Log notes

| Warning | Block | Points | Lines a run |
|---|---|---|---|
| temperature limiting function received NaN | mixcore | tt, v2p3_hot, v2p7_cold, ss_rcfast, ff_rcslow | 1 |
| temperature limiting function received NaN | lophase | tt, v2p3_hot, v2p7_cold, ss_rcfast, ff_rcslow, ss_cold, ff_hot | 1 |
| temperature limiting function received NaN | limiter | tt, v2p3_hot, v2p7_cold, ss_rcfast, ff_rcslow | 1 |
| temperature limiting function received NaN | mixcore_op | tt, v2p3_hot, v2p7_cold, ss_rcfast, ff_rcslow | 1 |
| Warning from checkvalid | mixcore | tt, v2p3_hot, v2p7_cold, ss_rcfast, ff_rcslow | 1 |
| voltage is greater than specified by vmax | lophase | v2p3_hot | 264 |

- Every deck with HBTs prints "The temperature limiting function received NaN" once, at tt as well, and its
  figures are unaffected.
- The last `print` of `core_tt.sp` names `v(xlim1.vb)`, which its `save` list lacks, so ngspice skips that
  line ("Warning from checkvalid: vector xlim1.vb is not available") at every point. It holds operating-point
  node voltages only. None of the judged figures is on it, and the mixcore operating point gives the
  operating point instead.
- At v2p3_hot the lophase log holds 264 warnings from the bridge rppd segments (OSDI, r3_cmc) that V(i1,c) or
  V(i2,c) exceeds vmax, 88 in each of the three analyses. They appear while each analysis solves its operating
  point, the final node voltages are normal (VCC minus bridge 0.342 V), and no other point shows them.

## Not run

| Bench | Reason |
|---|---|
| `benches/blocks/core_headroom.sp` | same core as `core_tt.sp` with two -20 dBm tones, not the shortest core deck |
| `benches/blocks/core_gm_offset.py`, `core_trim.py` | mismatch records over 30 to 100 seeds, far longer than one run |
| `benches/core/slice_trim.sp` | the drawn slice, signed off by `signoff/core.toml` |
| whole-IP benches (`top`, `phase`, `iip2`, `stress`, `atest`, `startup`, `noise`) | outside the block benches |
