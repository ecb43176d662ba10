# Capacitor array layout, first LVS and DRC

## What we saw
The first GDS from `layout/cap_dac.py` failed `signoff extract signoff/cap_dac.toml cap_dac` with 34 nets in the layout against 32 in the schematic: the gates of xnr1 and xpr1 were unconnected, and reset and resetb each lacked one gate. Once it matched, the kit's deck gave 29 markers in three rules: Pin.f_M4 (19), V3.c1 (6) and NBL.a (4).

## Cause
- Gates: xnr1 and xpr1 are 0.15 um wide, so the kit draws them as dog-bones whose poly ends 0.105 um beyond the contact pads, not 0.18 um beyond the active as on wider devices. The gate bar started 0.16 um above the active and left a 0.055 um gap to the gate.
- Pin.f_M4: a spine that meets a single track is lengthened to 1 um, but its pin was placed about the track, so the pin stood 0.15 um out of its metal.
- V3.c1: the collector below the array ended 0.15 um past the outermost plate line, while that line's Via3 sat 0.205 um off its middle.
- NBL.a: the deck derives a buried layer from every NWell wider than 3 um, shrunk by 1 um, and adds the ties' own. At the two end ties of the PMOS row the derived layer began 0.69 um inside the well, so the union of the two had a concave corner only 0.96 um across.

## Fix
The gate bar's poly starts at the kit's poly end, read from its cell. Pins sit at the middle of the spine as drawn. Collectors reach 0.3 um past their outer vias. The PMOS row's well reaches 1 um past its end ties, so the derived layer covers them as it covers the inner ones. The next `signoff run signoff/cap_dac.toml` ended in SIGNOFF PASS.
