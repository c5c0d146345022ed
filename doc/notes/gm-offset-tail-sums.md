# Gm offset bench summed the wrong sinks

`core_gm_offset.py` summed the tail currents as the first five and the remaining entries of its list of sink instances. When the sinks went from five to twelve a side, side A's sum took five of its twelve sinks and side B's took the other nineteen, so the bench stopped on its own check that the tails move by 10% to 18% from code 0 to code 7 (they moved 6%).

The bench now splits its list in half and takes the count of sinks a side from one constant (`SINKS`), which must follow the core's netlist.
