# vco: phase noise set by the bias chain

## What was seen

The first jitter budget at tt (noise/ at the model's N = 20 start, band 10, vctrl 0.380 V, schematic) gave 4.63 ps rms from 1 to 125 MHz at 5.0 GHz, over the specification's 4 ps. The ring took 4.56 ps of it. Split by group, the bias chain (V-to-I, its mirror and the two bias diodes) gave −70.9 dBc/Hz at 1 MHz and −92.9 dBc/Hz at 10 MHz, about nine tenths of the ring's phase noise, while the ring inverters gave −91.5 and −111.5 dBc/Hz and the starving sources −81.9 and −102.2 dBc/Hz.

## Cause

The bias chain ran at a small fraction of the ring's current. The bias diodes Nnnd and Nppd (8 fins each) fed the starving devices (3 × 64 fins on each side) at a mirror ratio of 24, so their current noise reached the ring multiplied by 24 while the signal current stayed the same. Referred to vctrl the chain's noise was about 96 nV/√Hz at 1 MHz, and it modulates all three stages in step, so the loop sees it as vctrl noise through Kvco.

## Fix

The whole chain now runs at 8 times its current, with every device in it 8 times wider and every resistor 8 times smaller (Nvti0 256 fins, Npvd0 and Npvm0 512 fins with 500 Ω sources, Rrv 1.6875 kΩ, Rrf 1.125 kΩ, Nnnd and Nnm 4 × 16 fins, Nppd 2 × 32 fins). The current densities, and so the node voltages, the tuning curves and each device's share of the offsets, stay where they were, while the chain's noise relative to its current falls by about 9 dB. The mirror ratio into the starving devices is now 3.

Scratch run of noise/ring.py on the same tt point with the scaled chain: bias group −79.6 dBc/Hz at 1 MHz and −101.5 dBc/Hz at 10 MHz, ring total −77.4 and −98.6 dBc/Hz, ring cell power 1.06 mW instead of 0.43 mW. The budget at N = 20 on the parameters of `make blocks` with the scaled chain then gave 2.37 ps at tt, 3.16 ps at ss and 1.89 ps at ff (runs of `python3 -m noise` outside sign-off, schematic, model estimate from .noise and the impulse sensitivity). The loop's power at 4.0 GHz rises by about 0.6 mW, against the specification's 20 mW.
