# Tap multiplexer lost its supply port

## What we saw
The first converter run showed a node named `xadc.{vdd}` at 0.75 V in the operating point. Every PMOS of both tap multiplexers had its body on that node instead of the supply.

## Cause
ngspice replaces a subcircuit port whose name equals a global parameter (here `vdd`, which every run defines) when the port comes after about ninety others. The tap multiplexer had 200 ports with `vdd vss` last. A ten-line deck with a 100-port subcircuit shows the same loss, while 90 ports still work.

## Fix
The supplies now lead the port list of `tap_mux`, and `design/dac/generate.py` says why. The ladder already had `vref vss` first.
