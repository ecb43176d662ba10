# Comparator layout, first DRC run

## What we saw
The first GDS from `layout/comparator.py` matched its schematic at once, but the kit's deck gave 115 markers in eight rules: M1.d (38), V1.c and V1.c1 (26 each), Pin.f_M4 (10), M3.d (6), M4.d (5), M2.b and V2.b (2 each).

## Cause
- M1.d: the Metal1 pad under a drain's Via1 was 0.21 um wide. On the 0.3 um fingers of the trim units the whole strip lies inside the pad, so the shape was 0.061 um2 against 0.09 um2.
- V1.c and V1.c1: the Via1 on each rppd end was placed at the middle of the end's Metal1 as we assumed it, but the kit's cell draws that Metal1 from 0.13 to 0.43 um beyond the body, not to 0.02 um.
- M3.d, M4.d and Pin.f_M4: a track or spine with a single via was only 0.3 um long, and the port pin on such a spine stood out of its metal.
- M2.b and V2.b: two risers of one net, 0.24 um apart, met the same track, which left a 0.02 um notch and two Via2 0.05 um apart.

## Fix
The drain pad is 0.34 um wide. The rppd vias sit 0.28 um beyond the body, read from the kit's cell. Tracks are at least 0.8 um and spines at least 1 um long, with the pin inside. Risers of one net that meet a track side by side are bridged on Metal2 and share one Via2. The next run was clean.
