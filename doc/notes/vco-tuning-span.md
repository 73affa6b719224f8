# vco: first ring tuned over too small a span

## What failed

The first ring had 24-fin inverters and no load but its own devices and the band switches. With every element off (band 15) it ran at 28.9 to 32.9 GHz over vctrl 0.2 to 0.5 V at tt, a span of only 1.14 against the 1.25 that each band needs. This was a prototype run of the band-15 sweep at tt on the schematic netlist.

## Cause

The stage loads were so small that the charge stored on each stage's virtual supply node (sn, sp), which the starving devices cannot limit, carried most of every edge. The inverters were also close to the starving current, so the frequency followed the inverters more than the bias.

## Fix

The inverters went to 160 fins. Their gate and drain capacitance now sets most of the band-15 load, and it is a device load with no cspread, so the top band holds up at ss. With this load and the final bias, band 15 runs at 7.08 to 8.93 GHz at tt (span 1.26) in the vco bench.

Fixed MOS capacitors on the ring nodes were tried first. With drain, source and body on one rail the operating point reported a singular matrix at the device's thermal node, which the run checker rightly treats as a failure, so they were dropped.
