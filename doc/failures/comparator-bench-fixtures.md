# Decision row of the comparator held on the switch driver

## What we saw
With `switch_driver` listed as a cell without layout in signoff/comparator.toml, the decision row measured 1.21 ns at ss_cold but failed with "switch_driver has no layout yet; met on the schematic".

## Cause
signoff holds every cell that a bench instantiates to its layout. In benches/decision.sp the switch driver only feeds the strobe and loads `comp`, as it does in the converter, so it is part of the bench and not of the block.

## Fix
signoff/comparator.toml brings spice/switch_driver.sp in through `[spice] include`, so the bench's driver and load stay transistors and the comparator alone is the cell under test.
