* KOHO-TICK top level
.subckt koho_tick VDD VSS EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK RDY

* bias and mirrors
Xbias VDD VSS RUN VBP IREF BGOOD kt_bias
Xmirrors VDD IREF R C1 C2 kt_mirrors

* resistor, capacitors and switches
Xrarray R VSS T0 T1 T2 kt_rarray
Xcarray1 C1 VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 kt_carray
Xcarray2 C2 VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 kt_carray
Xswitches VSS C1 C2 R V1 V2 PA PB RA RB kt_switches

* comparator and Schmitt trigger
Xcmp VDD VSS V1 V2 VBP RUN CMPOUT kt_cmp
Xschmitt VDD VSS CMPOUT CMP kt_schmitt

* control logic
Xctrl VDD VSS EN BGOOD CMP TRIM6 TRIM5 RUN PA PB RA RB T0 T1 T2 CLK RDY kt_ctrl

* estimated wire loads between blocks
Cw_vbp VBP VDD 5f
Cw_iref IREF VDD 5f
Cw_r R VSS 5f
Cw_v1 V1 VSS 2f
Cw_v2 V2 VSS 2f
Cw_cmpout CMPOUT VSS 1f
Cw_cmp CMP VSS 2f
Cw_run RUN VSS 3f
Cw_bgood BGOOD VSS 2f
Cw_pa PA VSS 2f
Cw_pb PB VSS 2f
Cw_ra RA VSS 2f
Cw_rb RB VSS 2f
.ends koho_tick
