# vco: singular matrix at a thermal node at ss with doubled wire loads

## What was seen

In the clean-clone sign-off run at commit c75f1c5, bench vco and bench loop stopped at ss_wire2. The oscillator sweep's band 0 (bench vco) and the fitted band 10 (bench loop) reported "singular matrix: check node n.xvco.nsp0_2#t" from every start of the ladder, the last one (latch held, plain Newton first) included. The same run at ss, on the same cells, went through at the last start. Bench vco at ss also ran out of its 90 minutes while sweeping, because every band failed the first two starts and each failed start runs the whole deck before its log is read.

## Cause

The node is the self-heating node of a starving device (Nsp0_2), which the BSIM-CMG model adds to every device. It is not a circuit node and can't float. The log of the last start shows the warning inside the operating point's dynamic gmin stepping, or just before it, and the stepping then completes. Every vctrl point of the run was then measured, within 0.01% of a run of the same deck with a 1 Tohm leak on every node that showed no warning at that point. With the bias chain at eight times its current, the operating point of every ss band now needs the ladder's last start.

## Fix

The last start of the ladder accepts a singular matrix at a thermal node (a name ending in #t) when gmin stepping completes right after it (spicerun.unrecovered, with tests on both orders in which ngspice prints them). A singular matrix at a circuit node, or one that gmin stepping does not get past, still fails every start. A sweep now begins each band at the start that served the band before it, so a failed start is paid once a sweep and not once a band, and bench vco has 120 minutes.
