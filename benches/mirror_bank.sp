* KOHO-TICK mirror bank ratio bench
.param level=0.125

* power the bank
vdd vdd 0 {vdd}

* sink the reference in an NMOS copy of a diode fed through 125 MOhm of rppd, near 10 nA at tt
xrbias vdd nbias 0 rppd w=0.5u l=204.5u b=1199
xdiode nbias nbias 0 0 sg13_lv_nmos w=1u l=10u ng=1
xsink sink nbias 0 0 sg13_lv_nmos w=1u l=10u ng=1
viref iref sink 0

* place the bank
xmirrors vdd iref ir ic1 ic2 kt_mirrors

* load the resistor branch with 6.25 MOhm of rppd
vir ir ir_load 0
xrload ir_load 0 0 rppd w=0.5u l=204.5u b=59

* hold the charging branches at mid-ramp through 10 kOhm of rppd
vlevel ramp 0 {level}
vic1 ic1 ic1_load 0
xrc1 ic1_load ramp 0 rppd w=0.5u l=19.2u b=0
vic2 ic2 ic2_load 0
xrc2 ic2_load ramp 0 rppd w=0.5u l=19.2u b=0

.save i(viref) i(vir) i(vic1) i(vic2) v(iref) v(ir) v(ic1) v(ic2)
.tran 0.1u 10u
.control
run

* average every current once the operating point has held
meas tran i_ref avg i(viref) from=5u to=10u
meas tran i_r avg i(vir) from=5u to=10u
meas tran i_c1 avg i(vic1) from=5u to=10u
meas tran i_c2 avg i(vic2) from=5u to=10u
meas tran v_gate avg v(iref) from=5u to=10u
meas tran v_r avg v(ir) from=5u to=10u
meas tran v_c1 avg v(ic1) from=5u to=10u

* fail a starved branch with a measure past the end of the run
let starved = (i_ref lt 1e-9) + (i_r lt 1e-9) + (i_c1 lt 1e-9) + (i_c2 lt 1e-9)
if starved gt 0
  echo "mirror: a branch carries under 1 nA"
  meas tran missing find i(vir) at=1
  let ratio = missing
else

  * report the ratio and the operating point
  let ratio = (i_c1 + i_c2) / (2 * i_r)
  let i_ref_na = i_ref * 1e9
  let i_r_na = i_r * 1e9
  let i_c1_na = i_c1 * 1e9
  let i_c2_na = i_c2 * 1e9
  echo "ratio = $&ratio"
  echo "i_ref_na = $&i_ref_na"
  echo "i_r_na = $&i_r_na"
  echo "i_c1_na = $&i_c1_na"
  echo "i_c2_na = $&i_c2_na"
  echo "v_gate = $&v_gate"
  echo "v_r = $&v_r"
  echo "v_c1 = $&v_c1"
end
.endc
.end
