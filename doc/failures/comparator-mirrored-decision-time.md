# Slower decision on the first mirrored drawing

## What we saw
`signoff sim signoff/sar_adc.toml decision --corner tt` gave 1.44 ns on the first mirrored drawing, where the old drawing gave 1.12 ns. At ss_hot it gave 2.39 ns against 1.83 ns.

## Cause
The latch pmos and the strobe buffer's pmos stood five rows above the latch nmos, and the output buffers and the SR latch were spread over three rows. Mirrored spines and tracks that run as far on both sides of the axis doubled the wiring of the nets that are their own image. Extracted, clockb held 35.3 fF (6.4 fF before), strobe 28.8 fF (3.5 fF), clock 42.5 fF (24.9 fF) and setp 18.1 fF (7.8 fF).

## Fix
- The pull-up row with the latch pmos and the strobe buffer's pmos sits right above the latch nmos, between the capacitor rows, which keeps the trim bank's centroid.
- The output buffers and the SR latch's nmos share the switch row, next to their pmos row.
- Tracks that are their own image share a height where their spans do not meet, which shortens the channels and the spines across them.

Extracted, clock then held 22.0 fF, clockb 20.2 fF and setp 8.7 fF. The decision took 1.23 ns at tt and 2.04 ns at ss_hot, still a little slower than the old drawing, which the 20 ns limit leaves far behind.

Between these steps the latch outputs were uneven, outp 28.45 fF and outn 30.20 fF, since the cross-coupled pair took one track and the other net two. Both now lie on two tracks below and two above, each pair between vss tracks, and hold 27.77 fF and 28.03 fF.
