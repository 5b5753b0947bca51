* KOHO-TICK mirror ratio bench

* run the bias with EN high
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 2k
xbias vdd 0 en vbp iref bgood kt_bias
xbgood_load bgood_load bgood vdd 0 sg13g2_inv_1

* load VBP with the comparator's ten units
xvbp0 0 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xvbp1 0 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xvbp2 0 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xvbp3 0 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xvbp4 0 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xvbp5 0 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xvbp6 0 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xvbp7 0 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xvbp8 0 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xvbp9 0 vbp vdd vdd sg13_lv_pmos w=1u l=10u ng=1

* load the mirrors
xmirrors vdd iref ir ic1 ic2 kt_mirrors
vir ir ir_load 0
xrload ir_load 0 0 rppd w=0.5u l=204.5u b=59
vcharge charge 0 0.12
vic1 ic1 ic1_load 0
rcharge1 ic1_load charge 10k
vic2 ic2 ic2_load 0
rcharge2 ic2_load charge 10k

* The operating point is started in the running state, with the assist latched off, and a
* short transient from it confirms that nothing moves before the currents are averaged.
.nodeset v(vbp)={vdd-0.34} v(xbias.ng)=0.16 v(iref)={vdd-0.51} v(xbias.det)={vdd} v(xbias.done)={vdd} v(xbias.doneb)=0 v(xbias.tmr)={vdd}
.save i(vir) i(vic1) i(vic2) v(bgood) v(xbias.done)
.tran 0.1u 20u
.control
run
meas tran i_r avg i(vir) from=10u to=20u
meas tran i_c1 avg i(vic1) from=10u to=20u
meas tran i_c2 avg i(vic2) from=10u to=20u
meas tran i_r_start avg i(vir) from=0 to=1u
let ratio = (i_c1 + i_c2) / (2 * i_r)
let drift = abs(i_r - i_r_start) / i_r
let i_r_na = i_r * 1e9
echo "ratio = $&ratio"
echo "i_r_na = $&i_r_na"
echo "drift = $&drift"
.endc
.end
