# First DRC of the slice

The first drawn slice had 433 DRC errors under seven rules of the kit's deck, with four causes.

| Rule | Count | Cause | Fix |
|---|---|---|---|
| Offgrid (Metal1, Metal2, Via1) | 360 | rows centred on an arbitrary x, and the 86u/18 pmos finger (4.7778 um) used as a pin height | device origins and row heights snapped to 10 nm, pin heights taken on the PCell's 5 nm grid |
| M2.b | 69 | the npn base strap ended 0.205 um from the emitter's Metal2 | base via moved 10 nm down, straps end 0.05 um past their via |
| M4.b, V4.b | 3 | two straps of one net, from the rows above and below a shared track, 0.125 um apart | straps of one net closer than 0.42 um count as a collision, and the planner splits the shared track |
| V2.b | 1 | two Via2 of one net on one track, closer than 0.22 um (after the grid fix, merged into one 0.38 um via, V2.a) | as for M4.b |

After these fixes the kit's deck and its maximal deck found nothing (`signoff run signoff/core.toml --only drc`).
