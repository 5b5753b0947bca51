* KOHO-TICK comparator and Schmitt trigger delay
.param level=0.25

* supplies and run drive
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
xrun run 0 vdd 0 sg13g2_inv_1

* bias and mirrors
xbias vdd 0 run vbp iref bgood kt_bias
xmirrors vdd iref ir ramprise rampfall kt_mirrors
xbgood bgoodb bgood vdd 0 sg13g2_inv_1
vir ir 0 0

* reference level through 6 MOhm of rppd
vlevel source 0 {level}
xr1 source r1 0 rppd w=0.5u l=198u b=0
xr2 r1 r2 0 rppd w=0.5u l=198u b=0
xr3 r2 r3 0 rppd w=0.5u l=198u b=0
xr4 r3 r4 0 rppd w=0.5u l=198u b=0
xr5 r4 r5 0 rppd w=0.5u l=198u b=0
xr6 r5 r6 0 rppd w=0.5u l=198u b=0
xr7 r6 r7 0 rppd w=0.5u l=198u b=0
xr8 r7 r8 0 rppd w=0.5u l=198u b=0
xr9 r8 r9 0 rppd w=0.5u l=198u b=0
xr10 r9 r10 0 rppd w=0.5u l=198u b=0
xr11 r10 r11 0 rppd w=0.5u l=198u b=0
xr12 r11 r12 0 rppd w=0.5u l=198u b=0
xr13 r12 r13 0 rppd w=0.5u l=198u b=0
xr14 r13 r14 0 rppd w=0.5u l=198u b=0
xr15 r14 r15 0 rppd w=0.5u l=198u b=0
xr16 r15 r16 0 rppd w=0.5u l=198u b=0
xr17 r16 r17 0 rppd w=0.5u l=198u b=0
xr18 r17 r18 0 rppd w=0.5u l=198u b=0
xr19 r18 r19 0 rppd w=0.5u l=198u b=0
xr20 r19 r20 0 rppd w=0.5u l=198u b=0
xr21 r20 r21 0 rppd w=0.5u l=198u b=0
xr22 r21 r22 0 rppd w=0.5u l=198u b=0
xr23 r22 r23 0 rppd w=0.5u l=198u b=0
xr24 r23 r24 0 rppd w=0.5u l=198u b=0
xr25 r24 r25 0 rppd w=0.5u l=198u b=0
xr26 r25 r26 0 rppd w=0.5u l=198u b=0
xr27 r26 r27 0 rppd w=0.5u l=198u b=0
xr28 r27 r28 0 rppd w=0.5u l=198u b=0
xr29 r28 r29 0 rppd w=0.5u l=198u b=0
xr30 r29 r30 0 rppd w=0.5u l=198u b=0
xr31 r30 r31 0 rppd w=0.5u l=198u b=0
xr32 r31 r32 0 rppd w=0.5u l=198u b=0
xr33 r32 r33 0 rppd w=0.5u l=198u b=0
xr34 r33 r34 0 rppd w=0.5u l=198u b=0
xr35 r34 r35 0 rppd w=0.5u l=198u b=0
xr36 r35 r36 0 rppd w=0.5u l=198u b=0
xr37 r36 r37 0 rppd w=0.5u l=198u b=0
xr38 r37 r38 0 rppd w=0.5u l=198u b=0
xr39 r38 r39 0 rppd w=0.5u l=198u b=0
xr40 r39 r40 0 rppd w=0.5u l=198u b=0
xr41 r40 r41 0 rppd w=0.5u l=198u b=0
xr42 r41 r42 0 rppd w=0.5u l=198u b=0
xr43 r42 r43 0 rppd w=0.5u l=198u b=0
xr44 r43 r44 0 rppd w=0.5u l=198u b=0
xr45 r44 r45 0 rppd w=0.5u l=198u b=0
xr46 r45 r46 0 rppd w=0.5u l=198u b=0
xr47 r46 r47 0 rppd w=0.5u l=198u b=0
xr48 r47 r48 0 rppd w=0.5u l=198u b=0
xr49 r48 r49 0 rppd w=0.5u l=198u b=0
xr50 r49 r50 0 rppd w=0.5u l=198u b=0
xr51 r50 r51 0 rppd w=0.5u l=198u b=0
xr52 r51 r52 0 rppd w=0.5u l=198u b=0
xr53 r52 r53 0 rppd w=0.5u l=198u b=0
xr54 r53 r54 0 rppd w=0.5u l=198u b=0
xr55 r54 r55 0 rppd w=0.5u l=198u b=0
xr56 r55 r56 0 rppd w=0.5u l=198u b=0
xr57 r56 r57 0 rppd w=0.5u l=198u b=0
xr58 r57 ref 0 rppd w=0.5u l=198u b=0

* R node load besides the string
cref ref 0 10f

* ramps, 2.42 pF each, held at ground until 2 us and 4 us, run long enough for 7 mV/us
* The falling case is released 2 us later so that the two decisions do not coincide.
vresetrise resetrisesource 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vresetfall resetfallsource 0 pwl(0 {vdd} 4u {vdd} 4.002u 0)
rresetrise resetrisesource resetrise 5k
rresetfall resetfallsource resetfall 5k
xswrise ramprise resetrise 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xswfall rampfall resetfall 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xcrise1 ramprise 0 cap_cmim w=20.04u l=20.04u
xcrise2 ramprise 0 cap_cmim w=20.04u l=20.04u
xcrise3 ramprise 0 cap_cmim w=20.04u l=20.04u
xcrise4 ramprise 0 cap_cmim w=20.04u l=20.04u
xcfall1 rampfall 0 cap_cmim w=20.04u l=20.04u
xcfall2 rampfall 0 cap_cmim w=20.04u l=20.04u
xcfall3 rampfall 0 cap_cmim w=20.04u l=20.04u
xcfall4 rampfall 0 cap_cmim w=20.04u l=20.04u

* INP ramps against the level, OUT rises and Y falls
xcmprise vdd 0 ramprise ref vbp run outrise kt_cmp
xschrise vdd 0 outrise yrise kt_schmitt
xloadrise loadrise yrise vdd 0 sg13g2_inv_2
* the top level's estimated wire loads on CMPOUT and CMP
cwoutrise outrise 0 1f
cwyrise yrise 0 2f

* INN ramps against the level, OUT falls and Y rises
xcmpfall vdd 0 ref rampfall vbp run outfall kt_cmp
xschfall vdd 0 outfall yfall kt_schmitt
xloadfall loadfall yfall vdd 0 sg13g2_inv_2
cwoutfall outfall 0 1f
cwyfall yfall 0 2f

.control
let worst = 0
let failed = 0
foreach millivolts 190 250 320 400
  let now = $millivolts / 1000
  alterparam level = $&now
  reset
  let stop = 4u + now / 7e3 + 1.5u
  * steps of at most 20 ns: with 50 ns the run at fs and 27 C stopped on a
  * too-small timestep at one falling decision (doc/notes/delay-bench-wire-loads.md)
  tran 20n $&stop 0 20n

  * time the rising case
  let crossrise = -1
  let edgerise = -1
  meas tran crossrise when v(ramprise)=v(ref) td=2u cross=1
  meas tran edgerise when v(yrise)=v(half) td=2u fall=1
  if crossrise lt 0 or edgerise lt 0
    echo "error: rising case at {$millivolts} mV was not timed"
    let failed = 1
  else
    let risens = (edgerise - crossrise) * 1e9
    let slope = now / (crossrise - 2e-6) / 1e3
    echo "rise_{$millivolts}_ns = $&risens"
    if risens gt worst
      let worst = risens
    end
  end

  * time the falling case
  let crossfall = -1
  let edgefall = -1
  meas tran crossfall when v(rampfall)=v(ref) td=4u cross=1
  meas tran edgefall when v(yfall)=v(half) td=4u rise=1
  if crossfall lt 0 or edgefall lt 0
    echo "error: falling case at {$millivolts} mV was not timed"
    let failed = 1
  else
    let fallns = (edgefall - crossfall) * 1e9
    echo "fall_{$millivolts}_ns = $&fallns"
    if fallns gt worst
      let worst = fallns
    end
  end
end

* report the worse edge only when every case was timed
if failed = 0
  echo "total_ns = $&worst"
  echo "slope_mv_us = $&slope"
end
.endc
.end
