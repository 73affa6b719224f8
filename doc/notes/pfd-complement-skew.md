# pfd: upb lagging up by more than 5 ps at ss

## What failed

The true output comes from `up_low` through a 1-fin pass gate and a 2-fin inverter, and the complement through two inverters. With both complement inverters at 1 and 2 fins (n and p equal), `upb` fell 5.7 ps after `up` rose at ss (4.3 ps at tt, 3.5 ps at ff) in the pfd bench deck at zero offset (schematic). The pump needs the pairs within 5 ps.

## Cause

The first complement inverter was too weak to drive the second one, so its rising edge (the one that makes `upb` fall) was slow. The other edge was 2.2 ps late at ss, so the two edges needed different corrections.

## Fix

The first complement inverter got a 2-fin pmos (1-fin nmos kept), which moves the `upb` fall by about 3 ps, and the second one got a 3-fin pmos, which brings the `upb` rise in line. The dn side is the same. Worst skew is now about 2 ps at ss and 1.1 ps at tt.
