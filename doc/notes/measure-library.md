# Measurement library

`hmix/measure.py` holds the plain functions that the bench scripts use to turn ngspice waveforms into figures. Every function raises `ValueError` with the file or the argument at fault instead of returning a doubtful number, so a bench stops rather than prints a wrong figure.

## Waveform files

Write waveforms with `wrdata` after `set wr_singlescale` and `set wr_vecnames`. `read_wrdata(path)` returns the scale (the first column, time for a transient) and a dictionary of the other columns under the names of the header line, for example `out_i` or `v(bbip)`. A file written without `wr_singlescale` repeats the scale column and is refused, as is a file without the header line.

## Conventions

| Function | Returns | Convention |
|---|---|---|
| `resample(t, y, step, start, stop)` | grid, values | linear interpolation, the window must lie inside the waveform |
| `tone_fit(t, y, freqs)` | offset, amplitudes, phases | y = offset + sum of A cos(2 pi f t + phi), phases in radians against t = 0 |
| `dbm_from_emf`, `emf_from_dbm` | dBm, V | available power V_emf^2 / (8 R) of a differential source of peak emf V_emf and total resistance R (100 ohm by default) |
| `iip3_dbm(p_in, a_fund, a_im3)` | dBm | P_in + 20 log10(A_fund / A_im3) / 2 |
| `iip2_dbm(p_in, a_fund, dv_dc)` | dBm | P_in + 20 log10(A_fund / (2 abs(dV_dc))), the two-tone equivalent of a single tone's DC shift |
| `phase_difference_deg(a, b)` | degrees | a - b wrapped into (-180, 180] |
| `gain_db(a_out, a_in)` | dB | 20 log10 of the amplitude ratio |
| `null_code(code_a, shift_a, code_b, shift_b)` | fractional code, whole code | zero of the line through both points, clamped to 0..7 |
| `worst(values, sense)` | figure | the smallest for "min", the largest for "max" |
| `mean_over_periods(t, y, period, start, stop)` | mean | trapezoid over the most whole periods that fit from start on |

`tone_fit` needs at least one period of the lowest nonzero frequency in the window. A zero frequency in the list reports the offset as its amplitude, with a phase of 0 or pi for its sign. The fit is exact for noise-free tones whatever the window, but the amplitudes depend on the resampling step when the simulator's own points are coarse, so resample at a step well below the shortest period.

## Tests

`python3 -m pytest -q tests/test_measure.py` runs in under a second. The small wrdata files it reads, good and broken, are in `tests/cases/measure/`.
