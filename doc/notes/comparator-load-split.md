# Comparator load split for common centroid

## Symptom

The NMOS mirror load (XM3, XM4) had to be split into two units per side for a common-centroid row, but it was already at the kit's minimum width of 0.15 um. The first ways of splitting it either moved the decision by microseconds or slowed the comparator badly.

The figures below come from ngspice runs of benches/cmp_delay.sp at tt, outside signoff, on edited copies of cells/kt_cmp.sp without wire loads (schematic).

| split of each load side | XM7 | worse edge at tt |
|---|---|---|
| one 0.15u/0.3u device (not split) | one 0.2u/0.3u | 89 ns |
| two 0.15u/0.15u units in series | one 0.2u/0.3u | 1771 ns |
| two 0.15u/0.6u units in parallel | two 0.2u/0.6u | 191 ns |
| two 0.15u/0.3u units in parallel | two 0.2u/0.3u | 146 ns |

## Cause

Series units at L = 0.15 um sit on the steep part of the threshold roll-off, so two of them in series do not behave like one 0.3 um device, and the 4/3 ratio between XM7 and the load is lost. The second stage then needs tens of millivolts on FIRST before it switches, which shows as microseconds of ramp. Longer parallel units keep W/L but put four times the gate area on MIRROR and, through XM7, on FIRST.

## Fix

Each side is two 0.15u/0.3u units in parallel, so the load W/L is twice that of the first cut, and XM7 is two 0.2u/0.3u units to keep its 4/3 ratio to a load unit. MIRROR and FIRST sit about 22 mV lower than before (0.226 V at the trip point at tt). The input pair was split into 0.25u/1u units with no change in delay.
