# Off current of the lv NMOS rises with length

The kit's sg13_lv_nmos has a strong reverse short-channel effect, so a longer gate does not reduce the off current. At ff and 70 C with 0.4 V across it, a 0.3u wide device leaks 154 pA at L = 0.13u, 1.2 nA at L = 0.3u and 2.3 nA at L = 1u. Width below 0.3u does not help either, because the threshold also falls at the narrowest widths.

You get the lowest leakage for a given on-resistance from a series stack of devices at L = 0.13u. A stack of n devices leaks about 1/n as much, and its on-resistance rises n times. At low drain voltage (50 mV across a shorted resistor segment) the stack gives nothing over a single narrower device of the same on-resistance.

| device | off current, ff, 70 C, 0.25 V | on-resistance, ss, 0 C, 1.08 V gate |
|---|---|---|
| 1 x 0.3u / 0.13u | about 150 pA | 3.2 kOhm |
| 3 x 0.5u / 0.13u (S5, S6) | about 50 pA | 5.7 kOhm |
| 6 x 0.3u / 0.13u (S1 to S4) | 17 pA | 190 kOhm at 0.40 V |
| 12 x 0.3u / 0.13u (bit switches) | 8 pA | not critical |
