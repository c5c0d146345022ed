# Open top plate of the bias capacitor

The first LVS of the slice found every net but one: the top plate of `xcbias` (VBIAS) stood alone in the layout, and VBIAS lacked its capacitor terminal. The plate is reached by a TopMetal1 tab, a TopVia1 down to a Metal5 pad, and a Via4 to the Metal4 strap.

The tab ended exactly on the edge of the plate's TopMetal1, so the two shapes only touched, and the extracted netlist kept them apart. The tab now overlaps the plate by 1.6 um, and LVS matched (`signoff extract signoff/core.toml mixslice`).

Before that fix, the single TopVia1 of the tap was replaced by a 2 x 2 array at 0.84 um pitch, because Magic's GDS input grows and shrinks TopVia1 to find its contact areas and a lone via comes out much smaller than drawn. The array alone did not close the net, and whether a lone via would have served was not tried. The array is kept. The RF coupling capacitors need no tap, because their top plates are the RFP and RFN ports.

The same loop also showed the other kind of mismatch to expect: after the tail section of `cells/mixcore.sp` grew to 12 sinks and 4 references a side, LVS reported 20 npn13G2 and 20 rppd missing from the layout until the `TAIL` table of the script followed it.
