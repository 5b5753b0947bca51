* KOHO-TICK Schmitt trigger
.subckt kt_schmitt VDD VSS A Y

* inverting stack
XMP1 PMID A VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; long for low crowbar, about 2 uA peak at tt
XMP2 Y A PMID VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; as XMP1
XMN1 NMID A VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ; as XMP1
XMN2 Y A NMID VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 ; as XMP1

* feedback
XMP3 PMID Y VSS VDD sg13_lv_pmos w=0.15u l=8u ng=1 ; weak, about 40 mV hysteresis at tt
XMN3 NMID Y VDD VSS sg13_lv_nmos w=0.15u l=8u ng=1 ; as XMP3

.ends kt_schmitt
