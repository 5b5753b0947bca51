* KOHO-TICK resistor string
.subckt kt_rarray TOP VSS T0 T1 T2

* Segment k adds rho - 1 times the string with k segments in, where rho = 1.1805
* comes from C(31)/C(0) of the whole capacitor node. Recompute the lengths
* whenever that node changes, so that each coarse boundary stays at half an LSB.
* Each part is drawn as 0.5u rppd serpentines (the base as five of ten legs) and
* one rhigh device. The kit adds the bends to the legs, so l is one straight leg.

* Base, shorted-string value R0
xpbase_1 TOP base_1 VSS rppd w=0.5u l=192.81u b=9 ; 10 legs of 192.81u, 92.85% of the part as rppd
xpbase_2 base_1 base_2 VSS rppd w=0.5u l=192.81u b=9 ; rppd serpentine
xpbase_3 base_2 base_3 VSS rppd w=0.5u l=192.81u b=9 ; rppd serpentine
xpbase_4 base_3 base_4 VSS rppd w=0.5u l=192.81u b=9 ; rppd serpentine
xpbase_5 base_4 base_5 VSS rppd w=0.5u l=192.81u b=9 ; rppd serpentine
xhbase base_5 tap3 VSS rhigh w=1u l=127.295u b=1 ; 2 legs, W 1u for matching (R sigma 0.04%), 7.15% rhigh nulls tc1

* Coarse segment 2
xpsegment2_1 tap3 segment2_1 VSS rppd w=0.5u l=186.635u b=12 ; 13 legs of 186.635u, 92.85% of the part as rppd
xhsegment2 segment2_1 tap2 VSS rhigh w=1u l=64.31u b=0 ; W 1u for matching (R sigma 0.04%), 7.15% rhigh nulls tc1

* Coarse segment 1
xpsegment1_1 tap2 segment1_1 VSS rppd w=0.5u l=186.855u b=10 ; 11 legs of 186.855u, 92.85% of the part as rppd
xhsegment1 segment1_1 tap1 VSS rhigh w=1u l=54.465u b=0 ; W 1u for matching (R sigma 0.04%), 7.15% rhigh nulls tc1

* Coarse segment 0
xpsegment0_1 tap1 segment0_1 VSS rppd w=0.5u l=193.495u b=8 ; 9 legs of 193.495u, 92.85% of the part as rppd
xhsegment0 segment0_1 VSS VSS rhigh w=1u l=46.12u b=0 ; W 1u for matching (R sigma 0.04%), 7.15% rhigh nulls tc1

* Shorting switches at the VSS end
xshort2 tap3 T2 tap2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; W 0.6u: 2.2 kOhm at ss, 0 C with the source at 0.11 V, L 0.13u leaks least
xshort1 tap2 T1 tap1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as segment 2
xshort0 tap1 T0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as segment 2

* Wire loads, one jumper per device end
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
