# Comparator delay lost to wiring on FIRST

## Symptom

The first drawn kt_cmp passed DRC and LVS but took 348 ns at tt on the extracted netlist (`signoff sim signoff/kt_cmp.toml delay --corner tt`), against 146 ns for the schematic (`signoff sim signoff/kt_cmp.toml delay --corner tt --schematic`). The VBP devices were drawn as three long rows of 4, 4 and 6 fingers, and the core sat below them with FIRST and MIRROR on parallel Metal2 tracks about 12 um long.

## Cause

Magic gave FIRST 5.1 fF of wiring, 2.4 fF of it to MIRROR, and OUT 3.8 fF. FIRST is the node that integrates the first-stage current, and the FIRST to MIRROR coupling also works against XMFF, which pushes MIRROR and FIRST apart during an edge. Deleting the FIRST capacitors from a copy of the extracted netlist and rerunning benches/cmp_delay.sp in ngspice at tt brought the delay back to 195 ns, and deleting every wiring capacitor gave 142 ns. A second layout with shorter tracks still gave 259 ns at tt and 292 ns at ss_cold, too close to the 300 ns limit.

## Fix

The VBP devices are now seven rows of two fingers, so OUT is one middle contact column that drops straight into the core. The input pair and the NMOS load both run BAAB, which puts FIRST on one shared middle diffusion in each row. FIRST is then a single vertical Metal1 line from the pair through the load and the second-stage gate to both clamps, and MIRROR takes the outer diffusions on a Metal2 track that runs nowhere beside FIRST. OUT comes down through the TAIL well between its tap and the left dummy.

Extraction now gives FIRST 1.1 fF, MIRROR 3.6 fF and OUT 2.0 fF. `signoff run signoff/kt_cmp.toml` gives 199 ns at tt, 219 ns at ss_cold and 216 ns at ff_hot on the extracted netlist, against 146 ns, 154 ns and 184 ns for the schematic with the same bench. The rising OUT edge is the worse one at every corner, because only the 40 nA load pulls OUT up.

Keep FIRST short and away from MIRROR whenever the core is redrawn. In ngspice runs on edited copies of the extracted netlist at tt, each femtofarad on FIRST cost about 35 ns and each femtofarad on OUT about 20 ns.
