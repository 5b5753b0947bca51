* KOHO-TICK resistor string
.subckt kt_rarray TOP VSS T0 T1 T2

* Segment k adds rho - 1 times the string with k segments in, where rho = 1.1805
* comes from C(31)/C(0) of the whole capacitor node. Recompute the lengths
* whenever that node changes, so that each coarse boundary stays at half an LSB.

* Base, shorted-string value R0
xpbase_1 TOP n1 VSS rppd w=0.5u l=193.215u b=0 ; 193.215u pieces, 92.85% of the segment as rppd
xpbase_2 n1 n2 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_3 n2 n3 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_4 n3 n4 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_5 n4 n5 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_6 n5 n6 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_7 n6 n7 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_8 n7 n8 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_9 n8 n9 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_10 n9 n10 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_11 n10 n11 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_12 n11 n12 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_13 n12 n13 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_14 n13 n14 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_15 n14 n15 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_16 n15 n16 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_17 n16 n17 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_18 n17 n18 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_19 n18 n19 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_20 n19 n20 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_21 n20 n21 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_22 n21 n22 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_23 n22 n23 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_24 n23 n24 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_25 n24 n25 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_26 n25 n26 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_27 n26 n27 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_28 n27 n28 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_29 n28 n29 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_30 n29 n30 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_31 n30 n31 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_32 n31 n32 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_33 n32 n33 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_34 n33 n34 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_35 n34 n35 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_36 n35 n36 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_37 n36 n37 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_38 n37 n38 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_39 n38 n39 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_40 n39 n40 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_41 n40 n41 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_42 n41 n42 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_43 n42 n43 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_44 n43 n44 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_45 n44 n45 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_46 n45 n46 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_47 n46 n47 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_48 n47 n48 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_49 n48 n49 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xpbase_50 n49 n50 VSS rppd w=0.5u l=193.215u b=0 ; rppd piece
xhbase_1 n50 n51 VSS rhigh w=1u l=127.85u b=0 ; W 1u for matching (R sigma 0.04%), 7.15% rhigh nulls tc1
xhbase_2 n51 tap3 VSS rhigh w=1u l=127.85u b=0 ; rhigh piece

* Coarse segment 2
xpsegment2_1 tap3 n52 VSS rppd w=0.5u l=187.05u b=0 ; 187.05u pieces, 92.85% of the segment as rppd
xpsegment2_2 n52 n53 VSS rppd w=0.5u l=187.05u b=0 ; rppd piece
xpsegment2_3 n53 n54 VSS rppd w=0.5u l=187.05u b=0 ; rppd piece
xpsegment2_4 n54 n55 VSS rppd w=0.5u l=187.05u b=0 ; rppd piece
xpsegment2_5 n55 n56 VSS rppd w=0.5u l=187.05u b=0 ; rppd piece
xpsegment2_6 n56 n57 VSS rppd w=0.5u l=187.05u b=0 ; rppd piece
xpsegment2_7 n57 n58 VSS rppd w=0.5u l=187.05u b=0 ; rppd piece
xpsegment2_8 n58 n59 VSS rppd w=0.5u l=187.05u b=0 ; rppd piece
xpsegment2_9 n59 n60 VSS rppd w=0.5u l=187.05u b=0 ; rppd piece
xpsegment2_10 n60 n61 VSS rppd w=0.5u l=187.05u b=0 ; rppd piece
xpsegment2_11 n61 n62 VSS rppd w=0.5u l=187.05u b=0 ; rppd piece
xpsegment2_12 n62 n63 VSS rppd w=0.5u l=187.05u b=0 ; rppd piece
xpsegment2_13 n63 n64 VSS rppd w=0.5u l=187.05u b=0 ; rppd piece
xhsegment2_1 n64 tap2 VSS rhigh w=1u l=64.31u b=0 ; W 1u for matching (R sigma 0.04%), 7.15% rhigh nulls tc1

* Coarse segment 1
xpsegment1_1 tap2 n65 VSS rppd w=0.5u l=187.265u b=0 ; 187.265u pieces, 92.85% of the segment as rppd
xpsegment1_2 n65 n66 VSS rppd w=0.5u l=187.265u b=0 ; rppd piece
xpsegment1_3 n66 n67 VSS rppd w=0.5u l=187.265u b=0 ; rppd piece
xpsegment1_4 n67 n68 VSS rppd w=0.5u l=187.265u b=0 ; rppd piece
xpsegment1_5 n68 n69 VSS rppd w=0.5u l=187.265u b=0 ; rppd piece
xpsegment1_6 n69 n70 VSS rppd w=0.5u l=187.265u b=0 ; rppd piece
xpsegment1_7 n70 n71 VSS rppd w=0.5u l=187.265u b=0 ; rppd piece
xpsegment1_8 n71 n72 VSS rppd w=0.5u l=187.265u b=0 ; rppd piece
xpsegment1_9 n72 n73 VSS rppd w=0.5u l=187.265u b=0 ; rppd piece
xpsegment1_10 n73 n74 VSS rppd w=0.5u l=187.265u b=0 ; rppd piece
xpsegment1_11 n74 n75 VSS rppd w=0.5u l=187.265u b=0 ; rppd piece
xhsegment1_1 n75 tap1 VSS rhigh w=1u l=54.465u b=0 ; W 1u for matching (R sigma 0.04%), 7.15% rhigh nulls tc1

* Coarse segment 0
xpsegment0_1 tap1 n76 VSS rppd w=0.5u l=193.895u b=0 ; 193.895u pieces, 92.85% of the segment as rppd
xpsegment0_2 n76 n77 VSS rppd w=0.5u l=193.895u b=0 ; rppd piece
xpsegment0_3 n77 n78 VSS rppd w=0.5u l=193.895u b=0 ; rppd piece
xpsegment0_4 n78 n79 VSS rppd w=0.5u l=193.895u b=0 ; rppd piece
xpsegment0_5 n79 n80 VSS rppd w=0.5u l=193.895u b=0 ; rppd piece
xpsegment0_6 n80 n81 VSS rppd w=0.5u l=193.895u b=0 ; rppd piece
xpsegment0_7 n81 n82 VSS rppd w=0.5u l=193.895u b=0 ; rppd piece
xpsegment0_8 n82 n83 VSS rppd w=0.5u l=193.895u b=0 ; rppd piece
xpsegment0_9 n83 n84 VSS rppd w=0.5u l=193.895u b=0 ; rppd piece
xhsegment0_1 n84 VSS VSS rhigh w=1u l=46.12u b=0 ; W 1u for matching (R sigma 0.04%), 7.15% rhigh nulls tc1

* Shorting switches at the VSS end
xshort2 tap3 T2 tap2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; W 0.6u: 2.2 kOhm at ss, 0 C with the source at 0.11 V, L 0.13u leaks least
xshort1 tap2 T1 tap1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as segment 2
xshort0 tap1 T0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; as segment 2

* Wire loads
Cw_n1 n1 VSS 0.3f
Cw_n2 n2 VSS 0.3f
Cw_n3 n3 VSS 0.3f
Cw_n4 n4 VSS 0.3f
Cw_n5 n5 VSS 0.3f
Cw_n6 n6 VSS 0.3f
Cw_n7 n7 VSS 0.3f
Cw_n8 n8 VSS 0.3f
Cw_n9 n9 VSS 0.3f
Cw_n10 n10 VSS 0.3f
Cw_n11 n11 VSS 0.3f
Cw_n12 n12 VSS 0.3f
Cw_n13 n13 VSS 0.3f
Cw_n14 n14 VSS 0.3f
Cw_n15 n15 VSS 0.3f
Cw_n16 n16 VSS 0.3f
Cw_n17 n17 VSS 0.3f
Cw_n18 n18 VSS 0.3f
Cw_n19 n19 VSS 0.3f
Cw_n20 n20 VSS 0.3f
Cw_n21 n21 VSS 0.3f
Cw_n22 n22 VSS 0.3f
Cw_n23 n23 VSS 0.3f
Cw_n24 n24 VSS 0.3f
Cw_n25 n25 VSS 0.3f
Cw_n26 n26 VSS 0.3f
Cw_n27 n27 VSS 0.3f
Cw_n28 n28 VSS 0.3f
Cw_n29 n29 VSS 0.3f
Cw_n30 n30 VSS 0.3f
Cw_n31 n31 VSS 0.3f
Cw_n32 n32 VSS 0.3f
Cw_n33 n33 VSS 0.3f
Cw_n34 n34 VSS 0.3f
Cw_n35 n35 VSS 0.3f
Cw_n36 n36 VSS 0.3f
Cw_n37 n37 VSS 0.3f
Cw_n38 n38 VSS 0.3f
Cw_n39 n39 VSS 0.3f
Cw_n40 n40 VSS 0.3f
Cw_n41 n41 VSS 0.3f
Cw_n42 n42 VSS 0.3f
Cw_n43 n43 VSS 0.3f
Cw_n44 n44 VSS 0.3f
Cw_n45 n45 VSS 0.3f
Cw_n46 n46 VSS 0.3f
Cw_n47 n47 VSS 0.3f
Cw_n48 n48 VSS 0.3f
Cw_n49 n49 VSS 0.3f
Cw_n50 n50 VSS 0.3f
Cw_n51 n51 VSS 0.3f
Cw_tap3 tap3 VSS 0.3f
Cw_n52 n52 VSS 0.3f
Cw_n53 n53 VSS 0.3f
Cw_n54 n54 VSS 0.3f
Cw_n55 n55 VSS 0.3f
Cw_n56 n56 VSS 0.3f
Cw_n57 n57 VSS 0.3f
Cw_n58 n58 VSS 0.3f
Cw_n59 n59 VSS 0.3f
Cw_n60 n60 VSS 0.3f
Cw_n61 n61 VSS 0.3f
Cw_n62 n62 VSS 0.3f
Cw_n63 n63 VSS 0.3f
Cw_n64 n64 VSS 0.3f
Cw_tap2 tap2 VSS 0.3f
Cw_n65 n65 VSS 0.3f
Cw_n66 n66 VSS 0.3f
Cw_n67 n67 VSS 0.3f
Cw_n68 n68 VSS 0.3f
Cw_n69 n69 VSS 0.3f
Cw_n70 n70 VSS 0.3f
Cw_n71 n71 VSS 0.3f
Cw_n72 n72 VSS 0.3f
Cw_n73 n73 VSS 0.3f
Cw_n74 n74 VSS 0.3f
Cw_n75 n75 VSS 0.3f
Cw_tap1 tap1 VSS 0.3f
Cw_n76 n76 VSS 0.3f
Cw_n77 n77 VSS 0.3f
Cw_n78 n78 VSS 0.3f
Cw_n79 n79 VSS 0.3f
Cw_n80 n80 VSS 0.3f
Cw_n81 n81 VSS 0.3f
Cw_n82 n82 VSS 0.3f
Cw_n83 n83 VSS 0.3f
Cw_n84 n84 VSS 0.3f
.ends kt_rarray
