* KOHO-TICK phase switches
.subckt kt_switches VSS C1 C2 R V1 V2 PA PB RA RB

* Every switch is a series stack of minimum-length devices. The lv NMOS leaks
* least at L = 0.13u, and three in series leak a quarter as much as one at 70 C.
* Stack nodes are shared diffusion and carry no wire load.

* S1 C1 to V1
xs1_1 C1 PA s1_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; W 0.3u, 3 in series: passes 0.40 V at ss, 0 C, 37 pA off at ff, 70 C and 0.4 V
xs1_2 s1_1 PA s1_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs1_3 s1_2 PA V1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack

* S2 R to V2
xs2_1 R PA s2_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; W 0.3u, 3 in series: passes 0.40 V at ss, 0 C, 37 pA off at ff, 70 C and 0.4 V
xs2_2 s2_1 PA s2_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs2_3 s2_2 PA V2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack

* S3 R to V1
xs3_1 R PB s3_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; W 0.3u, 3 in series: passes 0.40 V at ss, 0 C, 37 pA off at ff, 70 C and 0.4 V
xs3_2 s3_1 PB s3_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs3_3 s3_2 PB V1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack

* S4 C2 to V2
xs4_1 C2 PB s4_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; W 0.3u, 3 in series: passes 0.40 V at ss, 0 C, 37 pA off at ff, 70 C and 0.4 V
xs4_2 s4_1 PB s4_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xs4_3 s4_2 PB V2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack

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
