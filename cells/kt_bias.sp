* KOHO-TICK PTAT bias
.subckt kt_bias VDD VSS EN VBP IREF BGOOD

* set the PTAT current
XMP1 NG VBP VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ; VBP unit, 10 nA at tt
XMP2 VBP VBP VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ; VBP unit as the diode
XMN1 NG NG VSS VSS sg13_lv_nmos w=1u l=10u ng=1 ; inversion coefficient about 0.2, NG near 0.16 V
XMN2A VBP NG NS VSS sg13_lv_nmos w=1u l=10u ng=1 ; K = 8 copies of XMN1
XMN2B VBP NG NS VSS sg13_lv_nmos w=1u l=10u ng=1 ; as XMN2A
XMN2C VBP NG NS VSS sg13_lv_nmos w=1u l=10u ng=1 ; as XMN2A
XMN2D VBP NG NS VSS sg13_lv_nmos w=1u l=10u ng=1 ; as XMN2A
XMN2E VBP NG NS VSS sg13_lv_nmos w=1u l=10u ng=1 ; as XMN2A
XMN2F VBP NG NS VSS sg13_lv_nmos w=1u l=10u ng=1 ; as XMN2A
XMN2G VBP NG NS VSS sg13_lv_nmos w=1u l=10u ng=1 ; as XMN2A
XMN2H VBP NG NS VSS sg13_lv_nmos w=1u l=10u ng=1 ; as XMN2A

* degenerate XMN2 with 6.82 MOhm
XRH NS RS1 VSS rhigh w=0.5u l=148u b=0 ; 0.48 MOhm, 7% of the string, nulls its first-order TC
XRP1 RS1 RS2 VSS rppd w=0.5u l=197.596u b=8 ; 0.905 MOhm, nine 198u segments and eight bends, l trimmed so the string keeps 6.82 MOhm
XRP2 RS2 RS3 VSS rppd w=0.5u l=197.596u b=8 ; as XRP1
XRP3 RS3 RS4 VSS rppd w=0.5u l=197.596u b=8 ; as XRP1
XRP4 RS4 RS5 VSS rppd w=0.5u l=197.596u b=8 ; as XRP1
XRP5 RS5 RS6 VSS rppd w=0.5u l=197.596u b=8 ; as XRP1
XRP6 RS6 RS7 VSS rppd w=0.5u l=197.596u b=8 ; as XRP1
XRP7 RS7 RB VSS rppd w=0.5u l=197.596u b=8 ; as XRP1

* power down
XENB ENB EN VDD VSS sg13g2_inv_1
XMNRS RB EN VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ; 2 kOhm on, opens the MN2 leakage path while EN is low
XMPEN VBP EN VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 ; pulls VBP to VDD while EN is low
XMNEN NG ENB VSS VSS sg13_lv_nmos w=0.3u l=5u ng=1 ; clamps NG while EN is low, only 0.1 to 0.2 V across it when EN is high

* detect a running loop
XMPD DET VBP VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ; VBP unit
XMND1 DET NG DN1 VSS sg13_lv_nmos w=0.5u l=10u ng=1 ; sixteenth of XMN1, 0.6 nA
XMND2 DN1 NG DN2 VSS sg13_lv_nmos w=0.5u l=10u ng=1 ; as XMND1
XMND3 DN2 NG DN3 VSS sg13_lv_nmos w=0.5u l=10u ng=1 ; as XMND1
XMND4 DN3 NG DN4 VSS sg13_lv_nmos w=0.5u l=10u ng=1 ; as XMND1
XMND5 DN4 NG DN5 VSS sg13_lv_nmos w=0.5u l=10u ng=1 ; as XMND1
XMND6 DN5 NG DN6 VSS sg13_lv_nmos w=0.5u l=10u ng=1 ; as XMND1
XMND7 DN6 NG DN7 VSS sg13_lv_nmos w=0.5u l=10u ng=1 ; as XMND1
XMND8 DN7 NG VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 ; as XMND1
XMNDR DET ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size leaks least when hot
XINV1 DETB DET VDD VSS sg13g2_inv_1
XINV2 BGOOD DETB VDD VSS sg13g2_inv_1

* kick NG until the loop runs
XKICK KICKB EN DETB VDD VSS sg13g2_nand2_1
XMPK1 NG KICKB KN1 VDD sg13_lv_pmos w=0.15u l=10u ng=1 ; about 50 nA of kick, released once a VBP unit carries a fifteenth of it
XMPK2 KN1 KICKB KN2 VDD sg13_lv_pmos w=0.15u l=10u ng=1 ; as XMPK1
XMPK3 KN2 KICKB KN3 VDD sg13_lv_pmos w=0.15u l=10u ng=1 ; as XMPK1
XMPK4 KN3 KICKB KN4 VDD sg13_lv_pmos w=0.15u l=10u ng=1 ; as XMPK1
XMPK5 KN4 KICKB KN5 VDD sg13_lv_pmos w=0.15u l=10u ng=1 ; as XMPK1
XMPK6 KN5 KICKB KN6 VDD sg13_lv_pmos w=0.15u l=10u ng=1 ; as XMPK1
XMPK7 KN6 KICKB KN7 VDD sg13_lv_pmos w=0.15u l=10u ng=1 ; as XMPK1
XMPK8 KN7 KICKB KN8 VDD sg13_lv_pmos w=0.15u l=10u ng=1 ; as XMPK1
XMPK9 KN8 KICKB KN9 VDD sg13_lv_pmos w=0.15u l=10u ng=1 ; as XMPK1
XMPK10 KN9 KICKB VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 ; as XMPK1

* sink the mirror reference
XMNR1A IREF NG IRSA VSS sg13_lv_nmos w=1u l=10u ng=1 ; two stacks of two XMN1 copies, stacked against DIBL at the higher drain voltage
XMNR2A IRSA NG RE VSS sg13_lv_nmos w=1u l=10u ng=1 ; as XMNR1A
XMNR1B IREF NG IRSB VSS sg13_lv_nmos w=1u l=10u ng=1 ; as XMNR1A
XMNR2B IRSB NG RE VSS sg13_lv_nmos w=1u l=10u ng=1 ; as XMNR1A
XMNRE RE EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; cuts the sink leakage while EN is low, 25 uV drop when on

* speed up the mirror gate line
* The boost runs once per enable, after the arming delay, and is latched off when the line
* carries 3/4 of its current. The sense path is cut with it, so nothing is drawn in steady state.
XRST RST EN DET VDD VSS sg13g2_nand2_1
XLAT1 DONE RST DONEB VDD VSS sg13g2_nor2_1
XLAT2 DONEB SEN DONE VDD VSS sg13g2_nor2_1
XMPT TMR VBP VDD VDD sg13_lv_pmos w=1u l=10u ng=1 ; VBP unit charges the arming delay
XCT TMR VSS cap_cmim w=10u l=10u ; 0.15 pF, about 10 us at 10 nA while NG settles after the kick
XMNT TMR RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size leaks least when hot
XINV4 TMRB TMR VDD VSS sg13g2_inv_1
XBST BOOST DONE TMRB VDD VSS sg13g2_nor2_1
XINV5 BOOSTB BOOST VDD VSS sg13g2_inv_1
XMPSW SS BOOSTB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ; sense path on only while the boost runs
XMPS1 SEN IREF SS VDD sg13_lv_pmos w=0.5u l=10u ng=1 ; eighth-length mirror unit, 7.9 units of current, fast enough to track the line
XMNSA SEN NG VSS VSS sg13_lv_nmos w=1u l=10u ng=1 ; copies of XMN1, threshold at 3/4 of the line current
XMNSB SEN NG VSS VSS sg13_lv_nmos w=1u l=10u ng=1 ; as XMNSA
XMNSC SEN NG VSS VSS sg13_lv_nmos w=1u l=10u ng=1 ; as XMNSA
XMNSD SEN NG VSS VSS sg13_lv_nmos w=1u l=10u ng=1 ; as XMNSA
XMNSE SEN NG VSS VSS sg13_lv_nmos w=1u l=10u ng=1 ; as XMNSA
XMNSR SEN TMRB VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 ; holds SEN low until the delay has run
XMNBS IREF BOOST BN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum size leaks least into IREF when hot
XMNBA BN NG VSS VSS sg13_lv_nmos w=1u l=5u ng=1 ; short copies of XMN1, about 18 nA each
XMNBB BN NG VSS VSS sg13_lv_nmos w=1u l=5u ng=1 ; as XMNBA
XMNBC BN NG VSS VSS sg13_lv_nmos w=1u l=5u ng=1 ; as XMNBA

* estimate wiring
Cw_ng NG VSS 2f
Cw_tmr TMR VSS 0.5f
Cw_ns NS VSS 1f
Cw_enb ENB VSS 0.5f
Cw_det DET VSS 0.5f
Cw_detb DETB VSS 0.5f
Cw_kickb KICKB VSS 0.5f
Cw_rst RST VSS 0.5f
Cw_done DONE VSS 0.5f
Cw_doneb DONEB VSS 0.5f
Cw_boost BOOST VSS 0.5f
Cw_sen SEN VSS 0.5f
Cw_boostb BOOSTB VSS 0.5f
Cw_irsa IRSA VSS 0.3f
Cw_irsb IRSB VSS 0.3f
Cw_rb RB VSS 0.3f
Cw_re RE VSS 0.3f
Cw_tmrb TMRB VSS 0.5f
Cw_ss SS VSS 0.3f
Cw_kn1 KN1 VSS 0.3f
Cw_kn2 KN2 VSS 0.3f
Cw_kn3 KN3 VSS 0.3f
Cw_kn4 KN4 VSS 0.3f
Cw_kn5 KN5 VSS 0.3f
Cw_kn6 KN6 VSS 0.3f
Cw_kn7 KN7 VSS 0.3f
Cw_kn8 KN8 VSS 0.3f
Cw_kn9 KN9 VSS 0.3f
Cw_dn1 DN1 VSS 0.3f
Cw_dn2 DN2 VSS 0.3f
Cw_dn3 DN3 VSS 0.3f
Cw_dn4 DN4 VSS 0.3f
Cw_dn5 DN5 VSS 0.3f
Cw_dn6 DN6 VSS 0.3f
Cw_dn7 DN7 VSS 0.3f

Cw_bn BN VSS 0.5f
Cw_rs1 RS1 VSS 0.3f
Cw_rs2 RS2 VSS 0.3f
Cw_rs3 RS3 VSS 0.3f
Cw_rs4 RS4 VSS 0.3f
Cw_rs5 RS5 VSS 0.3f
Cw_rs6 RS6 VSS 0.3f
Cw_rs7 RS7 VSS 0.3f
.ends kt_bias
