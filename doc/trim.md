# Trim

KOHO-TICK is trimmed by seven static pins. TRIM4 to TRIM0 (the fine code, 0 to 31) switch binary capacitor bits into both C1 and C2, and TRIM6 and TRIM5 (the coarse code, 0 to 3) switch coarse segments into the resistor R. The code is 32 · coarse + fine, code 0 is the fastest, and code 53 (coarse 1, fine 21) is the nominal code. Without the comparator delay the period is 2RC, so every step of the code is a step of R·C. The specification asks for steps of 0.6% or less and a reach of 30% above and below the nominal frequency.

Every figure in this document is from the schematic (transistors with estimated wire loads). The corners are tt (1.2 V, 27 °C), ss_cold (ss, 1.08 V, 0 °C, wcs passives) and ff_hot (ff, 1.32 V, 70 °C, bcs passives).

## Fine code

Each capacitor (kt_carray) is a base of three cap_cmim squares and five bits of 1, 2, 4, 8 and 16 unit squares of 2.86u (12.3 fF). A bit is on when its bottom plate is grounded by its switch stack and off when the stack is open. C is the whole node, which includes about 24 fF that the bits do not scale (comparator input, switch junctions, mirror drain and wiring). At 27 °C the LSB is u = 0.0057 of the node at fine code 0, so the largest fine step is the first one, 0 to 1.

An off bit leaves its bottom plate floating, and the plate follows TOP through the unit capacitors. At 70 °C the first devices of the open stack conduct into their own stack nodes and draw about 1 fF worth of charge from the plate in every ramp, whatever the bit weight. At 27 °C and below this loss is negligible. A carry that turns t bits off and one bit on therefore steps about (t − 1) fF more than one LSB at ff_hot. To avoid this, the first unit of bits 2, 3 and 4 is smaller by the excess that the carry into that bit shows at ff_hot.

| bit | units | short unit | excess removed |
|---|---|---|---|
| 0 | 1 | none | none |
| 1 | 2 | none | none |
| 2 | 4 | 2.761u square | 0.85 fF |
| 3 | 8 | 2.545u square | 2.60 fF |
| 4 | 16 | 2.045u square | 6.13 fF |

At ff_hot every carry then steps within about 0.6 fF of one LSB, because the short units were fitted to a loss of about 0.9 fF per stack. At 27 °C and below the carries step less than one LSB, by at most 2.7 fF at the 15 to 16 carry, and never less than about 0.41% of the node. Between these cases the loss grows steadily with temperature, so a carry steps between those two values and the fine code stays monotonic.

Plates are not tied to TOP in the off state. Any open path from TOP to VSS leaks from TOP, so a tie only moves the loss, and the on tie stack injects gate current into TOP that depends on the supply (see the note "Gate current of a tie switch on the capacitor node").

## Coarse code

The resistor string (kt_rarray) is a base R0 and three coarse segments, each shorted by an NMOS switch at the VSS end. TRIM6 and TRIM5 add segments in thermometer order, so R(k) = ρ_k · R(k − 1). The step across a coarse boundary (fine code 31 to fine code 0 of the next coarse code) is

    step_k = ρ_k · C(0) / C(31) − 1

The first cut took ρ = (1 + u/2) · C(31)/C(0) at tt, so that every boundary stepped half an LSB at tt. Three effects move the boundary with the corner.

| effect | boundary movement |
|---|---|
| cap corner: the 24 fF of fixed capacitance is a larger share of the node at bcs than at wcs | about ±0.07% |
| off-bit plate loss at 70 °C: it adds to C(0), where five bits are off, and not to C(31) | about +0.25% at ff_hot |
| the open shorting switches leak across their segments at 70 °C, and the on switches inject gate current into the string | +0.03% to −0.07% at ff_hot, different for each boundary |

Each ρ_k is therefore chosen so that its boundary step is centred at 0.30% between its smallest and largest value over tt, ss_cold and ff_hot. This kept every boundary inside the window from 0 to 0.6% with at least 0.078% to spare at either end. Since the phase switches were cut from six to three devices, the C1 node carries less junction capacitance and every boundary sits about 0.02% lower, so the smallest margin is now 0.061% (31 to 32 at ss_cold). The chosen ratios at tt are 1.1740, 1.1743 and 1.1746.

| boundary | tt | ss_cold | ff_hot |
|---|---|---|---|
| 31 to 32 | 0.135% | 0.061% | 0.497% |
| 63 to 64 | 0.160% | 0.094% | 0.469% |
| 95 to 96 | 0.184% | 0.124% | 0.442% |

When the capacitor node changes (an extracted load, a new comparator input), you must run the trimdac bench at the three corners, centre each boundary again and recompute the segment lengths. The resistance of a kit resistor is linear in its effective length leff = (b + 1) · l + (2/κ · weff + ps) · b, with b bends and l the length of one straight leg. At tt and 27 °C a 0.5u rppd device has 507.81 Ω per µm of leff plus 140 Ω of contacts, and a 1u rhigh device has 1478.26 Ω per µm plus 160 Ω. Every part keeps 7.15% of its resistance in rhigh, the fraction that nulls the first-order temperature coefficient.

## Devices

| device | size | reason |
|---|---|---|
| base | 3 × cap_cmim 21.666u square | whole node 2.42 pF at code 53, tt |
| unit | cap_cmim 2.86u square | 12.3 fF, u = 0.0057 of the node |
| bit switch | 6 lv NMOS in series, L 0.13u, first device 0.15u wide per unit, the others 0.3u | the hot plate loss is 1.0 fF per open stack of 6 and 0.9 fF for 12, and L 0.13u leaks least |
| base rppd | 5 serpentines of 10 legs, 193.865u legs, W 0.5u | |
| base rhigh | 2 legs of 127.995u, W 1u | |
| segment 2 | rppd 13 legs of 179.8u, rhigh 61.96u | |
| segment 1 | rppd 11 legs of 180.585u, rhigh 52.64u | |
| segment 0 | rppd 9 legs of 187.62u, rhigh 44.72u | |
| shorting switch | lv NMOS 0.6u/0.13u | 2.2 kΩ at ss_cold with its source at 0.11 V, below the 3 kΩ that would shift the coarse steps |

The string was drawn as bent devices in place of 88 straight pieces with the same part values. At tt the new netlist differs from the straight one by at most 6 ppm at every coarse code (ngspice operating point of both netlists side by side, a scratch deck outside the project), and the trimdac bench printed the same four resistances. An oscillator now carries 166 instances in its arrays instead of 378, and each capacitor array has 25 stack nodes instead of 55.

## Results

Run `signoff sim signoff/koho_tick.toml trimdac --corner CORNER` for tt, ss_cold and ff_hot. The bench ramps the node of every fine code with 40 nA from reset, as the oscillator does, and measures the string at every code. The frequency is taken as 1/(R·C).

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| max_step_pct | 0.569 | 0.572 | 0.567 | at most 0.6 |
| min_step_pct | 0.135 | 0.061 | 0.442 | above 0 |
| span_up_pct | 31.09 | 31.13 | 30.85 | at least 30 |
| span_down_pct | 30.95 | 30.97 | 30.81 | at least 30 |
| R0, R1, R2, R3 (MΩ) | 5.324, 6.250, 7.339, 8.621 | 5.921, 6.950, 8.161, 9.586 | 4.743, 5.570, 6.540, 7.676 | |
| C(0), C(31), C(53) (pF) | 2.165, 2.538, 2.417 | 2.373, 2.784, 2.651 | 1.959, 2.290, 2.183 | |

These figures come from the schematic of the arrays and of the three-device phase switches, as the trimdac bench printed them in the clean-clone CI run named in the README's results, and the boundary table above comes from the same run. The whole oscillator at code 53, with the comparator, the Schmitt trigger and the mirror bank extracted, runs at 32.76 kHz and draws 260.7 nA at tt (`signoff sim signoff/koho_tick.toml osc --corner tt`).

Against the first cut the spans are about 1.1% (up) and 0.75% (down) smaller, mostly because the short units shrink C(31).

## Whole oscillator and crossings

The trim search finds a code within 0.5% of 32.768 kHz at every process corner (0.10% at worst, ff_hot), and with that code fixed the frequency moves by at most 0.28% from 0 to 70 °C (ff_hot). On the whole oscillator the span from code 53 is 30.5% to 30.7% in both directions at ss_cold and ff_hot, so the comparator delay does not take the span below 30%. These figures come from `signoff run signoff/koho_tick.toml`, with the comparator, the Schmitt trigger and the mirror bank extracted, and from `make crossings` (doc/crossings.md). The trimdac bench meets the step and span rows at the sf and fs corners at 0, 27 and 70 °C and at the crossings of transistors against passives (doc/crossings.md).

## What was not run

- Mismatch of the arrays was not simulated in the trimdac bench. By the kit's mismatch figures a boundary step has a sigma of about 0.015% and a carry step about 0.01%, small against the 0.061% margin.
- The arrays themselves are not drawn, so their node capacitance is still the estimate, and the coarse ratios must be centred again once they are extracted.
