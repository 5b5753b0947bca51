# Mirror bank layout and its ratio bench

Four faults were met while the mirror bank was drawn and its own bench was written. Every figure below comes from the extracted layout unless it says otherwise.

## Wide drain stubs beside the gate strips

The first layout failed the kit's DRC with four M1.e errors (`signoff run signoff/kt_mirrors.toml --only drc,lvs,pex`). The drain stubs that run from the rows out to the metal2 tracks were 0.5 um wide, the full height of the device metal. Beside the reference unit they run parallel to the metal1 gate strips for more than 1 um at 0.18 um, while M1.e asks for 0.22 um once one line is wider than 0.3 um. The stubs were narrowed to 0.28 um around the via, so only the 0.18 um rule applies, and the array pitch did not change.

## A guard that voided every sample

The first bench guarded against a missing branch current with `min(vecmin(i_ref), vecmin(i_r), ...)`. ngspice has no `min` of several arguments, so all 30 samples stopped with "no function as min with that arity" (`signoff sim signoff/kt_mirrors.toml mirror --corner tt`). The guard now counts starved branches with `lt` comparisons, and a starved branch runs a measure past the end of the transient, which fails and voids the run. A copy of the deck with the IC1 load cut gave that error and printed no ratio.

## Reference sink sized on a wrong gate voltage

The resistor that feeds the bench's NMOS diode was first sized for a gate-source voltage of about 0.4 V. The 1 um by 10 um diode sits at 0.15 to 0.18 V near 10 nA, so the sink drew 24 nA and every output ran at 91 nA with V_R at 0.57 V. The rppd string was lengthened to about 125 MOhm (b = 1199), which gives 10.8 nA at tt, 40.8 nA per output and V_R of 0.255 V (`signoff sim signoff/kt_mirrors.toml mirror --corner tt --samples 0`).

## Outputs carry 3.78 times the sink current, not 4

Each output has four units and the reference one, yet at tt the outputs carry 40.8 nA for 10.78 nA in the sink. The schematic gives the same figures (`--schematic`), so the layout is not the cause. Gate tunnelling current flows from the well into the gate line, about 46 pA per unit at tt (a single unit at a gate voltage of 0.689 V, in a scratch deck on the tt models), so the 13 units add about 0.6 nA that the reference sink absorbs. The copy ratio is 3.88 at ss_cold and 3.58 at ff_hot. The charging-to-resistor ratio does not depend on it, because every output sees the same gate voltage, but you must allow for it when you set IREF for 40 nA outputs.
