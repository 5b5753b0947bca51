* KOHO-TICK comparator
.subckt kt_cmp VDD VSS INP INN VBP EN OUT

* invert the enable
XMENP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; logic drive only
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic drive only

* switch and source the tail, six VBP units
XMTS TAILEN ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; under 1 mV drop at 60 nA
XMT1 TAIL VBP TAILEN VDD sg13_lv_pmos w=1u l=10u ng=1 ; VBP unit, a 6u device carries 17% less
XMT2 TAIL VBP TAILEN VDD sg13_lv_pmos w=1u l=10u ng=1 ; as XMT1
XMT3 TAIL VBP TAILEN VDD sg13_lv_pmos w=1u l=10u ng=1 ; as XMT1
XMT4 TAIL VBP TAILEN VDD sg13_lv_pmos w=1u l=10u ng=1 ; as XMT1
XMT5 TAIL VBP TAILEN VDD sg13_lv_pmos w=1u l=10u ng=1 ; as XMT1
XMT6 TAIL VBP TAILEN VDD sg13_lv_pmos w=1u l=10u ng=1 ; as XMT1

* input pair
* The pair sits in its own well tied to TAIL, which keeps TAIL near V_R + 0.3 V and
* leaves room for the tail source at 1.08 V.
* Each side is two units in a common-centroid row with dummies.
XM1A FIRST INP TAIL TAIL sg13_lv_pmos w=0.25u l=1u ng=1 ; half of a 0.5u/1u side, subthreshold at 30 nA
XM1B FIRST INP TAIL TAIL sg13_lv_pmos w=0.25u l=1u ng=1 ; as XM1A
XM2A MIRROR INN TAIL TAIL sg13_lv_pmos w=0.25u l=1u ng=1 ; as XM1A
XM2B MIRROR INN TAIL TAIL sg13_lv_pmos w=0.25u l=1u ng=1 ; as XM1A

* mirror load
* Two minimum-width units per side, for the common-centroid row, so W/L is twice that of
* the first cut. Units of 0.15u/0.6u would keep W/L but put four times the gate area on
* MIRROR and FIRST, and were about 45 ns slower at tt.
XM3A MIRROR MIRROR VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 ; minimum width, short to keep FIRST small
XM3B MIRROR MIRROR VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 ; as XM3A
XM4A FIRST MIRROR VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 ; as XM3A
XM4B FIRST MIRROR VSS VSS sg13_lv_nmos w=0.15u l=0.3u ng=1 ; as XM3A

* clamp the first stage
* XMCH and XMCL are pass devices between FIRST and MIRROR. They carry nothing when
* the two nodes are equal, so they set no offset, and their current rises
* exponentially once FIRST leaves MIRROR by more than about 50 mV. With one input at
* ground FIRST stays within about 0.15 V above and 0.2 V below MIRROR, so it never
* rails between decisions. XMCH (well at MIRROR) holds FIRST from above and XMCL
* from below. Stronger clamps cost gain and slow the slow corner.
XMCH MIRROR VSS FIRST MIRROR sg13_lv_pmos w=0.15u l=2u ng=1 ; weak, about 1 nA at 50 mV
XMCL MIRROR CLAMP FIRST VSS sg13_lv_nmos w=0.15u l=1u ng=1 ; weak, about 1 nA at 50 mV

* bias the lower clamp gate, a quarter VBP unit
XMBS BIASEN ENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; logic switch
XMB1 BIAS1 VBP BIASEN VDD sg13_lv_pmos w=1u l=10u ng=1 ; four units in series, about 2.5 nA
XMB2 BIAS2 VBP BIAS1 VDD sg13_lv_pmos w=1u l=10u ng=1 ; as XMB1
XMB3 BIAS3 VBP BIAS2 VDD sg13_lv_pmos w=1u l=10u ng=1 ; as XMB1
XMB4 CLAMP VBP BIAS3 VDD sg13_lv_pmos w=1u l=10u ng=1 ; as XMB1
XMB5 CLAMP CLAMP CLAMPMID VSS sg13_lv_nmos w=0.15u l=10u ng=1 ; two weak diodes put CLAMP a gate drop above MIRROR
XMB6 CLAMPMID CLAMPMID VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 ; as XMB5

* second stage, four VBP units as load
XMLS LOADEN ENB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; under 1 mV drop at 40 nA
XML1 OUT VBP LOADEN VDD sg13_lv_pmos w=1u l=10u ng=1 ; VBP unit
XML2 OUT VBP LOADEN VDD sg13_lv_pmos w=1u l=10u ng=1 ; as XML1
XML3 OUT VBP LOADEN VDD sg13_lv_pmos w=1u l=10u ng=1 ; as XML1
XML4 OUT VBP LOADEN VDD sg13_lv_pmos w=1u l=10u ng=1 ; as XML1
XM7A OUT FIRST VSS VSS sg13_lv_nmos w=0.2u l=0.3u ng=1 ; 4/3 of an XM3 unit, 20 nA at balance
XM7B OUT FIRST VSS VSS sg13_lv_nmos w=0.2u l=0.3u ng=1 ; as XM7A

* speed up the decision
* The gate of XMFF couples OUT into MIRROR. An edge on OUT moves MIRROR the same
* way, and XM4 then drives FIRST further along its edge. MIRROR is a diode node and
* settles in a few ns, so there is no DC hysteresis. A larger device rings OUT.
XMFF MIRROR OUT MIRROR MIRROR sg13_lv_pmos w=0.5u l=0.5u ng=1 ; about 1 fF, halves the delay

* hold OUT low while disabled
XMOFF OUT ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; logic pull-down

.ends kt_cmp
