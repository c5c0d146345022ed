# Stock power grid on a small core

The first floorplan of the sequencer had a 45 µm square core, sized from the synthesised area of 1317 µm² (`synth_stat.txt` of `flow/run.sh build/flow`). The stock grid of ihp-sg13g2 then stopped the flow in its PDN step:

```
[ERROR PDN-0185] Insufficient width (44.64 um) to add straps on layer TopMetal1 in grid "grid" with total strap width 40.0 um and offset 13.6 um.
```

The grid places its TopMetal1 and TopMetal2 straps at a 13.6 µm offset and needs 40 µm beyond it, so the core must be at least 53.6 µm in both directions. The core height is rounded down to whole rows of 3.78 µm, and a trial floorplan with a 56 µm core (`make floorplan` on a copy of `flow/config.mk`) still failed on TopMetal2 with 52.92 µm.

The core is now 65 µm on each side (`CORE_AREA = 17.5 17.5 82.5 82.5` in a 100 µm die), which gives 16 rows. `python3 -m hmix.flow` reports 1533 µm² of cells at 39% utilisation after timing repair, fillers aside (log `5_3_fillcell.log`). The 17.5 µm margin is kept for the core ring.
