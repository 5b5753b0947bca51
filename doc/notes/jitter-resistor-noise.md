# Resistor noise in .noise

The kit's rppd and rhigh are r3_cmc devices compiled through OSDI, and a noise estimate is only as good as their noise in .noise. The jitter bench therefore starts with a lone rppd (0.5 um by 198 um) and a lone rhigh (0.5 um by 20 um), each fed by a current source. It reads R from an operating point at 1 uA, removes the current so that the flicker terms drop out, and compares the output noise from 1 kHz to 10 kHz with 4kTR. The bench fails when either ratio is off by more than 10%.

| corner | rppd | rppd_noise_ratio | rhigh | rhigh_noise_ratio |
|---|---|---|---|---|
| tt | 100.7 kOhm | 1.0000 | 65.1 kOhm | 1.0000 |
| ss_cold | 110.3 kOhm | 1.0000 | 86.4 kOhm | 1.0000 |
| ff_hot | 91.4 kOhm | 1.0000 | 44.2 kOhm | 1.0000 |

The figures come from `signoff sim signoff/koho_tick.toml jitter --corner CORNER` on the schematic resistors (the resistors are never drawn). Both kinds make their full thermal noise at every corner, so the resistor string's noise in the jitter estimate is real. Their flicker noise is on too, because r3_cmc sets kfn for rppd, and it enters the estimate wherever the string carries current.
