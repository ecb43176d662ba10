# Comparator LVS after the trim units were resized

## What we saw
After the trim units went from 0.3 um to 0.4 um of length and gained their pull-ups, and the latch nodes gained their 2 um by 2 um loads, lvs reported "xtrim/xch is sg13_lv_nmos W=0.3 L=0.4 in the schematic and W=0.3 L=0.3 in the layout". The binary units already followed the new length.

## Cause
The half-step unit and the dummy unit beside it were typed into the device table of `layout/comparator.py` with their own 0.3 um, apart from the trim constants that the binary units use.

## Fix
Every trim device, the half step and the dummies included, now takes its width and lengths from `TRIM_FINGER_WIDTH`, `TRIM_CAP_LENGTH` and `TRIM_SWITCH_LENGTH`. The pull-ups have their own mirrored PMOS row below the switches, and the latch loads stand at both ends of the latch NMOS row. DRC and LVS passed on the next run.
