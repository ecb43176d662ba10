# Switch driver in mirrored rows

## What we saw
The drivers stand in rows beside the array, and a second row would share a rail with the first, mirrored. The cell alone passed DRC. Three copies side by side, with a mirrored row sharing vdd above and one sharing vss below, gave markers in the kit's deck (ihp-sg13g2.drc and sg13g2_maximal.drc, flat): NBL.b at the shared vdd rail, then Act.b and pSD.b at the shared vss rail. The copies side by side gave none.

## Cause
- NBL.b: the well tie's nBuLay stopped 0.01 um short of the top edge, so the two rows' nBuLay stood 0.02 um apart against 1.5 um.
- Act.b and pSD.b: the substrate tie sat 0.03 um above the bottom edge, so the two rows' ties were 0.06 um apart against 0.21 um, and their pSD 0.15 um apart against 0.31 um.

## Fix
The cell top is where the well tie's nBuLay ends, so the nBuLay of two rows merges. The substrate tie stands 0.105 um (half the active space) above the bottom edge, with pSD drawn down to the edge so that the two rows' pSD merges, and the NMOS move up 0.05 um to keep pSD 0.3 um from their gates. The cell grew from 6.70 to 6.74 um, and the same nine copies were clean.
