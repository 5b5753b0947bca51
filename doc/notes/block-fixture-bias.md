# Block fixture bias too strong at ff_hot

## Symptom

The drawn blocks are judged in configurations of kind analog, which may not use kt_bias, so their benches make VBP from a PMOS unit diode fed by a resistor. With the resistor returned to ground, the unit current came out 34% above its tt value at ff_hot, while kt_bias gives 30% more, so the fixture was kinder to the comparator than the real bias. Both figures come from ngspice operating-point runs outside signoff.

## Cause

With the resistor to ground the current is VBP/R, and VBP rises with the supply and with the lower threshold at the fast corner. A resistor into an NMOS mirror did not help, because the copy's drain sits at VBP and drain-induced barrier lowering adds about a third to its current.

## Fix

The diode is fed by about 120 MOhm of rppd returned to a -0.3 V source (benches/ramp_fixture.sp). In ngspice operating-point runs outside signoff, the unit current is 9.9 nA at tt, 7.7 nA at ss_cold and 12.7 nA at ff_hot, against 10.0 nA, 7.9 nA and 13.0 nA from kt_bias with a comparable load on VBP, so the fixture stays just below the real bias at every corner.
