# Switch driver layout, first DRC run

## What we saw
The first GDS from `layout/switch_driver.py` matched its schematic at once, but `signoff run signoff/switch_driver.toml` failed drc with one marker, pSD.b (pSD space or notch 0.31 um) at (1.805, 4.1), between the two PMOS.

## Cause
The kit's PMOS cell draws its pSD 0.18 um beyond the active on each side. The two PMOS stand 0.39 um apart, so their pSD regions were 0.03 um apart.

## Fix
One pSD rectangle covers both PMOS and the space between them. The next run was clean.
