* KOHO-TICK mirror bank

.subckt kt_mirrors_unit D G VDD
XM1 D G N1 VDD sg13_lv_pmos w=0.5u l=10u ng=1 ; w 0.5u: inversion coefficient about 6.5 at 10 nA
XM2 N1 G N2 VDD sg13_lv_pmos w=0.5u l=10u ng=1 ; l 10u x 8: L 80u, ratio sigma near 0.2%
XM3 N2 G N3 VDD sg13_lv_pmos w=0.5u l=10u ng=1 ; as XM2
XM4 N3 G N4 VDD sg13_lv_pmos w=0.5u l=10u ng=1 ; as XM2
XM5 N4 G N5 VDD sg13_lv_pmos w=0.5u l=10u ng=1 ; as XM2
XM6 N5 G N6 VDD sg13_lv_pmos w=0.5u l=10u ng=1 ; as XM2
XM7 N6 G N7 VDD sg13_lv_pmos w=0.5u l=10u ng=1 ; as XM2
XM8 N7 G VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1 ; as XM2
.ends kt_mirrors_unit

.subckt kt_mirrors VDD IREF IR IC1 IC2

* reference diode
XREF IREF IREF VDD kt_mirrors_unit

* resistor branch
XR1 IR IREF VDD kt_mirrors_unit
XR2 IR IREF VDD kt_mirrors_unit
XR3 IR IREF VDD kt_mirrors_unit
XR4 IR IREF VDD kt_mirrors_unit

* charging branch 1
XC1A IC1 IREF VDD kt_mirrors_unit
XC1B IC1 IREF VDD kt_mirrors_unit
XC1C IC1 IREF VDD kt_mirrors_unit
XC1D IC1 IREF VDD kt_mirrors_unit

* charging branch 2
XC2A IC2 IREF VDD kt_mirrors_unit
XC2B IC2 IREF VDD kt_mirrors_unit
XC2C IC2 IREF VDD kt_mirrors_unit
XC2D IC2 IREF VDD kt_mirrors_unit
.ends kt_mirrors
