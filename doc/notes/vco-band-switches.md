# vco: band switches too small for the faster bands

## What failed

With the element switches at 0.5 fin per fF, the vco bench at tt gave spans of 1.26 to 1.43 across the bands, a fractional gain of up to 1.21 per volt (band 10) and a local gain of 0.81 to 1.16 of the secant (bands 8 and 9). The steps between bands ran from 1.12 at the bottom down to 1.05 between bands 14 and 15, though the elements were sized for 1.108.

## Cause

A switch's on-resistance times its element's capacitance was 10 to 15 ps, close to the edge time of the middle and upper bands. An element then looks smaller the faster the ring runs, so it adds gain with vctrl and shrinks the steps at the top.

## Fix

The switches went to 1.5 fins per fF. The same bench now gives spans of 1.26 to 1.28, a fractional gain of 0.77 to 0.81 per volt, a local gain of 0.91 to 1.03 of the secant and steps of 1.09 to 1.12 (overlaps of 13.4 to 16.1%). The larger switches cost nothing at the top band (7.08 to 8.93 GHz), because an off element hangs in series with its switch's small drain capacitance.
