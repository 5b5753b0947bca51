* KOHO-TICK phase switches
.subckt kt_switches VSS C1 C2 R V1 V2 PA PB RA RB

* Every switch is a series stack of minimum-length devices. The lv NMOS leaks
* least at L = 0.13u, and a stack of n devices leaks about 1/n as much at 70 C.
* Stack nodes are shared diffusion and carry no wire load.

* S1 C1 to V1
xs1_1 C1 PA s1_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; W 0.3u, 6 in series: passes 0.40 V at ss, 0 C, 17 pA off at ff, 70 C
xs1_2 s1_1 PA s1_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs1_3 s1_2 PA s1_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs1_4 s1_3 PA s1_4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs1_5 s1_4 PA s1_5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs1_6 s1_5 PA V1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack

* S2 R to V2
xs2_1 R PA s2_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; W 0.3u, 6 in series: passes 0.40 V at ss, 0 C, 17 pA off at ff, 70 C
xs2_2 s2_1 PA s2_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs2_3 s2_2 PA s2_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs2_4 s2_3 PA s2_4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs2_5 s2_4 PA s2_5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs2_6 s2_5 PA V2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack

* S3 R to V1
xs3_1 R PB s3_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; W 0.3u, 6 in series: passes 0.40 V at ss, 0 C, 17 pA off at ff, 70 C
xs3_2 s3_1 PB s3_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs3_3 s3_2 PB s3_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs3_4 s3_3 PB s3_4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs3_5 s3_4 PB s3_5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs3_6 s3_5 PB V1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack

* S4 C2 to V2
xs4_1 C2 PB s4_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; W 0.3u, 6 in series: passes 0.40 V at ss, 0 C, 17 pA off at ff, 70 C
xs4_2 s4_1 PB s4_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs4_3 s4_2 PB s4_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs4_4 s4_3 PB s4_4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs4_5 s4_4 PB s4_5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs4_6 s4_5 PB V2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack

* S5 C1 reset
xs5_1 C1 RA s5_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; W 0.5u, 3 in series: 6 kOhm at ss, 0 C, half the 12 kOhm limit
xs5_2 s5_1 RA s5_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; stack
xs5_3 s5_2 RA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; stack

* S6 C2 reset
xs6_1 C2 RB s6_1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; W 0.5u, 3 in series: 6 kOhm at ss, 0 C, half the 12 kOhm limit
xs6_2 s6_1 RB s6_2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; stack
xs6_3 s6_2 RB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; stack

* Comparator-side wiring
Cw_v1 V1 VSS 1f
Cw_v2 V2 VSS 1f
.ends kt_switches
