# ugb: dump node falls away at code 31

## What failed

The first pump bench run at tt gave ugb_offset_mv = 217. With code 31 and up asserted, the buffer must source the whole sink current (188 µA) into dump, and at vctrl = 0.5 V dump sat 217 mV below vctrl. Down asserted at vctrl = 0.2 V missed by 22 mV the other way. At code 1 the offset was about 2 mV everywhere.

## Cause

The output stage was an inverter of 8 lvt PMOS and 6 lvt NMOS fins driven from the first stage (o1). The first stage has an NMOS pair, so o1 cannot fall below the pair's tail, which follows vctrl up. At vctrl = 0.5 V the output PMOS therefore never saw more than about 0.4 V of gate drive and topped out near 50 µA.

## Fix

The output PMOS is now 96 slvt fins and the NMOS 18 lvt fins, so the full code-31 current at each corner needs only a small swing of o1. The first stage gain was raised with 80 nm pair and mirror devices and a 15 kΩ tail. The mirror is 24 fins, which puts its diode voltage near the quiescent o1, and this sets the systematic offset close to zero. An intermediate version with 64/16 output fins still missed at ss. A DC sweep of ugb alone, sourcing 160 µA, showed dump 7.5 mV low at vin = 0.465 V.

The pump bench now gives ugb_offset_mv = 2.2 at tt, 3.4 at ss and 1.6 at ff. The price is quiescent current, about 250 µA at tt, because the inverter output is class AB with both devices conducting at the bias point.
