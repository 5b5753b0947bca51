* KOHO-TICK block fixture: VBP, charging ramp and reference level

* ramp of four VBP units into 2.42 pF, with its VBP diode and reset switch
* The diode current is set by about 120 MOhm of rppd down to -0.3 V. It follows the PTAT bias
* of kt_bias within 3% at tt, ss_cold and ff_hot and stays below it at each of them.
.subckt ramp VDD VBP RAMP RESETSOURCE NEG
XMD VBP VBP VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XR1 VBP R1 0 rppd w=0.5u l=23000u b=0
XR2 R1 R2 0 rppd w=0.5u l=23000u b=0
XR3 R2 R3 0 rppd w=0.5u l=23000u b=0
XR4 R3 R4 0 rppd w=0.5u l=23000u b=0
XR5 R4 R5 0 rppd w=0.5u l=23000u b=0
XR6 R5 R6 0 rppd w=0.5u l=23000u b=0
XR7 R6 R7 0 rppd w=0.5u l=23000u b=0
XR8 R7 R8 0 rppd w=0.5u l=23000u b=0
XR9 R8 R9 0 rppd w=0.5u l=23000u b=0
XR10 R9 NEG 0 rppd w=0.5u l=23000u b=0

* charge the ramp
XMC1 RAMP VBP VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XMC2 RAMP VBP VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XMC3 RAMP VBP VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XMC4 RAMP VBP VDD VDD sg13_lv_pmos w=1u l=10u ng=1
XC1 RAMP 0 cap_cmim w=20.04u l=20.04u
XC2 RAMP 0 cap_cmim w=20.04u l=20.04u
XC3 RAMP 0 cap_cmim w=20.04u l=20.04u
XC4 RAMP 0 cap_cmim w=20.04u l=20.04u

* hold it at ground through a driven switch
RRESET RESETSOURCE RESET 5k
XMRESET RAMP RESET 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.ends ramp

* reference level through 6.2 MOhm of rppd, close to the resistor node's own impedance
.subckt reference SOURCE REF
XR1 SOURCE R1 0 rppd w=0.5u l=1000u b=0
XR2 R1 R2 0 rppd w=0.5u l=1000u b=0
XR3 R2 R3 0 rppd w=0.5u l=1000u b=0
XR4 R3 R4 0 rppd w=0.5u l=1000u b=0
XR5 R4 R5 0 rppd w=0.5u l=1000u b=0
XR6 R5 R6 0 rppd w=0.5u l=1000u b=0
XR7 R6 R7 0 rppd w=0.5u l=1000u b=0
XR8 R7 R8 0 rppd w=0.5u l=1000u b=0
XR9 R8 R9 0 rppd w=0.5u l=1000u b=0
XR10 R9 R10 0 rppd w=0.5u l=1000u b=0
XR11 R10 R11 0 rppd w=0.5u l=1000u b=0
XR12 R11 REF 0 rppd w=0.5u l=1000u b=0
.ends reference
