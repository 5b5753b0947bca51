# Layout traps met while drawing kt_cmp and kt_schmitt

These came up between the first scripted layout and a clean run of `signoff run signoff/kt_cmp.toml`. Each one was fixed in layout/kt_cmp.py or layout/kt_schmitt.py.

| symptom | cause | fix |
|---|---|---|
| LVS found the VBP gates as six nets | a multi-finger PCell draws each poly finger on its own, with no contact | contact every finger and join the contacts in Metal1 |
| LVS merged CLAMP into VSS | the CLAMP line crossed the Metal1 VSS rail | end the rail short of the line |
| DRC Act.b, and a pnpMPA in the extracted netlist | an ntap1 placed 0.18 um from a PMOS active | keep taps at least 0.21 um from other active |
| DRC pSD.b between two PMOS PCells | their pSD boxes were 0.06 um apart | draw pSD across the gap |
| DRC M2.b at vias on a track | 0.38 um pads on a 0.2 um track leave notches, and tracks at a 0.45 um pitch are too close to the pads | use 0.31 um Via1 pads and a 0.5 um track pitch |
| DRC M2.d at Via1 and Via2 stacks | a lone 0.31 um Metal2 pad is under the 0.144 um2 minimum area | use 0.38 um Metal2 pads in stacks |
| DRC Act.c, pSD.i and Cnt.j near the VSS rail | a ptap1 under the poly that ties a dummy gate to the rail made a PMOS | place taps clear of every poly line |

Note also that ntap1 always draws nBuLay around its active. The kit's connectivity rules then ask for 2.2 um from that nBuLay to a well on another net (NBL.d) and 1 um to unrelated n+ active (NBL.e), which sets the distance between the VDD well and the TAIL well in kt_cmp.
