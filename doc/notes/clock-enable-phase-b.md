# Clock enable cut by BGOOD in phase B

## Symptom

The clock enable of the earlier kt_ctrl was a kit latch (sg13g2_dllrq_1), transparent in phase A and held in reset while RUN and BGOOD were not both high, and CLK was the phase gated by it. In a copy of the logic testbench with its supply dip moved to the middle of phase B, BGOOD fell 7.56 µs into a 15.12 µs phase, the reset cleared the enable at once and CLK pulse 35 was only 7.56 µs long. A fall of BGOOD just after a CLK rise can make the pulse as short as the reset path. The reset test missed a second fault of the same latch, because it applied CMP high only.

## Cause

The enable had to meet three things at once:

1. no CLK pulse shorter than a phase on any sequence of EN and BGOOD,
2. no output X or Z after a power-up with EN low or high and CMP low or high,
3. RDY rising with the first whole CLK phase once RUN and BGOOD are high, and falling no later than the next phase A after RUN or BGOOD falls.

A latch that is opaque in phase B and reset by RUN alone meets the first and breaks the second, because at a power-up with EN high and CMP low nothing ever opens or resets it, so Icarus holds it at X. No reset can mend that. With EN high and CMP low, the only input that moves is BGOOD, and the same inputs arise in two real histories that need opposite outputs. After a supply dip in a running phase B, CLK must stay high to the end of the phase. In a phase B that starts before the bias has ever run, CLK must stay low. Whatever state tells these two apart is unknown at power-up, and any reset that resolves it from BGOOD low also fires in one of the two histories.

## Fix

The enable now acts on the core instead of the CLK buffer. C1 is held at ground by its reset switch until EN and BGOOD are high (RA = ~(pa_delayed & enable)), so phase A starts whole from the release, and the core cannot enter phase B before the bias runs. The second history no longer exists, and the first needs no state: phase B forces the enable high, so a fall of BGOOD there takes effect at the next phase A.

| signal | function | cells |
|---|---|---|
| phase | ~CMP | sg13g2_inv_1, the only gate on CMP |
| RUN | EN or phase | sg13g2_or2_1 |
| enable | (EN and BGOOD) or phase | sg13g2_a21o_1 |
| RA | not (pa_delayed and enable) | sg13g2_nand2_1 |
| CLK, RDY | phase and enable, buffered | sg13g2_buf_2, sg13g2_buf_1 |

Every output is now a function of the inputs, so no output can be X after a power-up, and RDY changes only while CLK is low. The latches and the 16-period ready counter are gone, and kt_ctrl holds 82 transistors instead of 396.
