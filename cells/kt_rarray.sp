* KOHO-TICK resistor string
.subckt kt_rarray TOP VSS T0 T1 T2

* Segment k makes the string rho_k times as long as with k - 1 segments in. The
* off-bit plate loss at 70 C and the leakage of the off shorting switches move
* each coarse boundary by up to 0.44% across the corners, so rho_k (1.1740,
* 1.1743, 1.1746 at tt) centres boundary k at a 0.30% step over tt, ss_cold and
* ff_hot instead of at half an LSB at tt. Recompute the lengths whenever the
* capacitor node changes.
* Each part is drawn as 0.5u rppd serpentines (the base as five of ten legs) and
* one rhigh device. The kit adds the bends to the legs, so l is one straight leg.

* Base, shorted-string value R0
xpbase_1 TOP base_1 VSS rppd w=0.5u l=193.865u b=9 ; 10 legs of 193.865u, 92.85% of the part as rppd
xpbase_2 base_1 base_2 VSS rppd w=0.5u l=193.865u b=9 ; rppd serpentine
xpbase_3 base_2 base_3 VSS rppd w=0.5u l=193.865u b=9 ; rppd serpentine
xpbase_4 base_3 base_4 VSS rppd w=0.5u l=193.865u b=9 ; rppd serpentine
xpbase_5 base_4 base_5 VSS rppd w=0.5u l=193.865u b=9 ; rppd serpentine
xhbase base_5 tap3 VSS rhigh w=1u l=127.995u b=1 ; 2 legs, W 1u for matching (R sigma 0.04%), 7.15% rhigh nulls tc1

* Coarse segment 2
xpsegment2_1 tap3 segment2_1 VSS rppd w=0.5u l=179.8u b=12 ; 13 legs of 179.8u, 92.85% of the part as rppd
xhsegment2 segment2_1 tap2 VSS rhigh w=1u l=61.96u b=0 ; W 1u for matching (R sigma 0.04%), 7.15% rhigh nulls tc1

* Coarse segment 1
xpsegment1_1 tap2 segment1_1 VSS rppd w=0.5u l=180.585u b=10 ; 11 legs of 180.585u, 92.85% of the part as rppd
xhsegment1 segment1_1 tap1 VSS rhigh w=1u l=52.64u b=0 ; W 1u for matching (R sigma 0.04%), 7.15% rhigh nulls tc1

* Coarse segment 0
xpsegment0_1 tap1 segment0_1 VSS rppd w=0.5u l=187.62u b=8 ; 9 legs of 187.62u, 92.85% of the part as rppd
xhsegment0 segment0_1 VSS VSS rhigh w=1u l=44.72u b=0 ; W 1u for matching (R sigma 0.04%), 7.15% rhigh nulls tc1

* Shorting switches at the VSS end
xshort2 tap3 T2 tap2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; W 0.6u: 2.2 kOhm at ss, 0 C with the source at 0.11 V, L 0.13u leaks least
xshort1 tap2 T1 tap1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as segment 2
xshort0 tap1 T0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as segment 2

* Wire loads, one jumper between devices
Cw_base_1 base_1 VSS 0.3f
Cw_base_2 base_2 VSS 0.3f
Cw_base_3 base_3 VSS 0.3f
Cw_base_4 base_4 VSS 0.3f
Cw_base_5 base_5 VSS 0.3f
Cw_tap3 tap3 VSS 0.3f
Cw_segment2_1 segment2_1 VSS 0.3f
Cw_tap2 tap2 VSS 0.3f
Cw_segment1_1 segment1_1 VSS 0.3f
Cw_tap1 tap1 VSS 0.3f
Cw_segment0_1 segment0_1 VSS 0.3f
.ends kt_rarray
