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
XRP1 RS1 RS2 VSS rppd w=0.5u l=198u b=0 ; 100.7 kOhm segment, 63 in series
XRP2 RS2 RS3 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP3 RS3 RS4 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP4 RS4 RS5 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP5 RS5 RS6 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP6 RS6 RS7 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP7 RS7 RS8 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP8 RS8 RS9 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP9 RS9 RS10 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP10 RS10 RS11 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP11 RS11 RS12 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP12 RS12 RS13 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP13 RS13 RS14 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP14 RS14 RS15 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP15 RS15 RS16 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP16 RS16 RS17 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP17 RS17 RS18 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP18 RS18 RS19 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP19 RS19 RS20 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP20 RS20 RS21 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP21 RS21 RS22 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP22 RS22 RS23 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP23 RS23 RS24 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP24 RS24 RS25 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP25 RS25 RS26 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP26 RS26 RS27 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP27 RS27 RS28 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP28 RS28 RS29 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP29 RS29 RS30 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP30 RS30 RS31 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP31 RS31 RS32 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP32 RS32 RS33 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP33 RS33 RS34 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP34 RS34 RS35 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP35 RS35 RS36 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP36 RS36 RS37 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP37 RS37 RS38 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP38 RS38 RS39 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP39 RS39 RS40 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP40 RS40 RS41 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP41 RS41 RS42 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP42 RS42 RS43 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP43 RS43 RS44 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP44 RS44 RS45 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP45 RS45 RS46 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP46 RS46 RS47 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP47 RS47 RS48 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP48 RS48 RS49 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP49 RS49 RS50 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP50 RS50 RS51 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP51 RS51 RS52 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP52 RS52 RS53 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP53 RS53 RS54 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP54 RS54 RS55 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP55 RS55 RS56 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP56 RS56 RS57 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP57 RS57 RS58 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP58 RS58 RS59 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP59 RS59 RS60 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP60 RS60 RS61 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP61 RS61 RS62 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP62 RS62 RS63 VSS rppd w=0.5u l=198u b=0 ; as XRP1
XRP63 RS63 RB VSS rppd w=0.5u l=198u b=0 ; as XRP1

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
Cw_rs8 RS8 VSS 0.3f
Cw_rs9 RS9 VSS 0.3f
Cw_rs10 RS10 VSS 0.3f
Cw_rs11 RS11 VSS 0.3f
Cw_rs12 RS12 VSS 0.3f
Cw_rs13 RS13 VSS 0.3f
Cw_rs14 RS14 VSS 0.3f
Cw_rs15 RS15 VSS 0.3f
Cw_rs16 RS16 VSS 0.3f
Cw_rs17 RS17 VSS 0.3f
Cw_rs18 RS18 VSS 0.3f
Cw_rs19 RS19 VSS 0.3f
Cw_rs20 RS20 VSS 0.3f
Cw_rs21 RS21 VSS 0.3f
Cw_rs22 RS22 VSS 0.3f
Cw_rs23 RS23 VSS 0.3f
Cw_rs24 RS24 VSS 0.3f
Cw_rs25 RS25 VSS 0.3f
Cw_rs26 RS26 VSS 0.3f
Cw_rs27 RS27 VSS 0.3f
Cw_rs28 RS28 VSS 0.3f
Cw_rs29 RS29 VSS 0.3f
Cw_rs30 RS30 VSS 0.3f
Cw_rs31 RS31 VSS 0.3f
Cw_rs32 RS32 VSS 0.3f
Cw_rs33 RS33 VSS 0.3f
Cw_rs34 RS34 VSS 0.3f
Cw_rs35 RS35 VSS 0.3f
Cw_rs36 RS36 VSS 0.3f
Cw_rs37 RS37 VSS 0.3f
Cw_rs38 RS38 VSS 0.3f
Cw_rs39 RS39 VSS 0.3f
Cw_rs40 RS40 VSS 0.3f
Cw_rs41 RS41 VSS 0.3f
Cw_rs42 RS42 VSS 0.3f
Cw_rs43 RS43 VSS 0.3f
Cw_rs44 RS44 VSS 0.3f
Cw_rs45 RS45 VSS 0.3f
Cw_rs46 RS46 VSS 0.3f
Cw_rs47 RS47 VSS 0.3f
Cw_rs48 RS48 VSS 0.3f
Cw_rs49 RS49 VSS 0.3f
Cw_rs50 RS50 VSS 0.3f
Cw_rs51 RS51 VSS 0.3f
Cw_rs52 RS52 VSS 0.3f
Cw_rs53 RS53 VSS 0.3f
Cw_rs54 RS54 VSS 0.3f
Cw_rs55 RS55 VSS 0.3f
Cw_rs56 RS56 VSS 0.3f
Cw_rs57 RS57 VSS 0.3f
Cw_rs58 RS58 VSS 0.3f
Cw_rs59 RS59 VSS 0.3f
Cw_rs60 RS60 VSS 0.3f
Cw_rs61 RS61 VSS 0.3f
Cw_rs62 RS62 VSS 0.3f
Cw_rs63 RS63 VSS 0.3f
.ends kt_bias
