* KOHO-TICK capacitor array
.subckt kt_carray TOP VSS B0 B1 B2 B3 B4

* An off bit leaves its bottom plate floating. At ff and 70 C its switch stack
* draws about 1 fF worth of charge from that plate in every ramp, whatever the
* bit weight, so a carry that turns several bits off steps by more than one LSB.
* The first unit of bits 2 to 4 is cut by that excess as measured at ff, 70 C,
* so the carries step one LSB there and less at 27 C and below. Stack nodes are
* shared diffusion and carry no wire load.

* Base capacitor
xbase1 TOP VSS cap_cmim w=21.666u l=21.666u ; whole node 2.42 pF at code 53, 27 C
xbase2 TOP VSS cap_cmim w=21.666u l=21.666u ; base
xbase3 TOP VSS cap_cmim w=21.666u l=21.666u ; base

* Bit 0, 1 unit
xunit0_1 TOP bottom0 cap_cmim w=2.86u l=2.86u ; 2.86u square: 12.3 fF LSB, u = 0.0057 of the node
xswitch0_1 bottom0 B0 stack0_1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; W 0.15u per unit keeps the plate junction binary
xswitch0_2 stack0_1 B0 stack0_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 6 in series, a longer stack barely cuts the hot plate loss
xswitch0_3 stack0_2 B0 stack0_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xswitch0_4 stack0_3 B0 stack0_4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xswitch0_5 stack0_4 B0 stack0_5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xswitch0_6 stack0_5 B0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack

* Bit 1, 2 units
xunit1_1 TOP bottom1 cap_cmim w=2.86u l=2.86u ; 2.86u square: 12.3 fF LSB, u = 0.0057 of the node
xunit1_2 TOP bottom1 cap_cmim w=2.86u l=2.86u ; unit
xswitch1_1 bottom1 B1 stack1_1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; W 0.15u per unit keeps the plate junction binary
xswitch1_2 stack1_1 B1 stack1_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 6 in series, a longer stack barely cuts the hot plate loss
xswitch1_3 stack1_2 B1 stack1_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xswitch1_4 stack1_3 B1 stack1_4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xswitch1_5 stack1_4 B1 stack1_5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xswitch1_6 stack1_5 B1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack

* Bit 2, 4 units
xunit2_1 TOP bottom2 cap_cmim w=2.761u l=2.761u ; 0.85 fF short for the hot carry over the bits below
xunit2_2 TOP bottom2 cap_cmim w=2.86u l=2.86u ; unit
xunit2_3 TOP bottom2 cap_cmim w=2.86u l=2.86u ; unit
xunit2_4 TOP bottom2 cap_cmim w=2.86u l=2.86u ; unit
xswitch2_1 bottom2 B2 stack2_1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ; W 0.15u per unit keeps the plate junction binary
xswitch2_2 stack2_1 B2 stack2_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 6 in series, a longer stack barely cuts the hot plate loss
xswitch2_3 stack2_2 B2 stack2_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xswitch2_4 stack2_3 B2 stack2_4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xswitch2_5 stack2_4 B2 stack2_5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xswitch2_6 stack2_5 B2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack

* Bit 3, 8 units
xunit3_1 TOP bottom3 cap_cmim w=2.545u l=2.545u ; 2.60 fF short for the hot carry over the bits below
xunit3_2 TOP bottom3 cap_cmim w=2.86u l=2.86u ; unit
xunit3_3 TOP bottom3 cap_cmim w=2.86u l=2.86u ; unit
xunit3_4 TOP bottom3 cap_cmim w=2.86u l=2.86u ; unit
xunit3_5 TOP bottom3 cap_cmim w=2.86u l=2.86u ; unit
xunit3_6 TOP bottom3 cap_cmim w=2.86u l=2.86u ; unit
xunit3_7 TOP bottom3 cap_cmim w=2.86u l=2.86u ; unit
xunit3_8 TOP bottom3 cap_cmim w=2.86u l=2.86u ; unit
xswitch3_1 bottom3 B3 stack3_1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ; W 0.15u per unit keeps the plate junction binary
xswitch3_2 stack3_1 B3 stack3_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 6 in series, a longer stack barely cuts the hot plate loss
xswitch3_3 stack3_2 B3 stack3_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xswitch3_4 stack3_3 B3 stack3_4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xswitch3_5 stack3_4 B3 stack3_5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xswitch3_6 stack3_5 B3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack

* Bit 4, 16 units
xunit4_1 TOP bottom4 cap_cmim w=2.045u l=2.045u ; 6.13 fF short for the hot carry over the bits below
xunit4_2 TOP bottom4 cap_cmim w=2.86u l=2.86u ; unit
xunit4_3 TOP bottom4 cap_cmim w=2.86u l=2.86u ; unit
xunit4_4 TOP bottom4 cap_cmim w=2.86u l=2.86u ; unit
xunit4_5 TOP bottom4 cap_cmim w=2.86u l=2.86u ; unit
xunit4_6 TOP bottom4 cap_cmim w=2.86u l=2.86u ; unit
xunit4_7 TOP bottom4 cap_cmim w=2.86u l=2.86u ; unit
xunit4_8 TOP bottom4 cap_cmim w=2.86u l=2.86u ; unit
xunit4_9 TOP bottom4 cap_cmim w=2.86u l=2.86u ; unit
xunit4_10 TOP bottom4 cap_cmim w=2.86u l=2.86u ; unit
xunit4_11 TOP bottom4 cap_cmim w=2.86u l=2.86u ; unit
xunit4_12 TOP bottom4 cap_cmim w=2.86u l=2.86u ; unit
xunit4_13 TOP bottom4 cap_cmim w=2.86u l=2.86u ; unit
xunit4_14 TOP bottom4 cap_cmim w=2.86u l=2.86u ; unit
xunit4_15 TOP bottom4 cap_cmim w=2.86u l=2.86u ; unit
xunit4_16 TOP bottom4 cap_cmim w=2.86u l=2.86u ; unit
xswitch4_1 bottom4 B4 stack4_1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 ; W 0.15u per unit keeps the plate junction binary
xswitch4_2 stack4_1 B4 stack4_2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; 6 in series, a longer stack barely cuts the hot plate loss
xswitch4_3 stack4_2 B4 stack4_3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xswitch4_4 stack4_3 B4 stack4_4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xswitch4_5 stack4_4 B4 stack4_5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack
xswitch4_6 stack4_5 B4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; stack

* Wire loads, plate straps in proportion to the unit count
Cw_top TOP VSS 15f
Cw_bottom0 bottom0 VSS 0.2f
Cw_bottom1 bottom1 VSS 0.4f
Cw_bottom2 bottom2 VSS 0.8f
Cw_bottom3 bottom3 VSS 1.6f
Cw_bottom4 bottom4 VSS 3.2f
.ends kt_carray
