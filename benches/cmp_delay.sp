* KOHO-TICK comparator delay, block alone
.include ramp_fixture.sp
.param level=0.25

* supplies, enable and level
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vneg neg 0 -0.3
vlevel levelsource 0 {level}
ren vdd en 10k

* INP ramps against the level, OUT rises
vresetrise resetrisesource 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
xramprise vdd vbprise ramprise resetrisesource neg ramp
xrefrise levelsource refrise reference
xcmprise vdd 0 ramprise refrise vbprise en outrise kt_cmp
xschrise vdd 0 outrise yrise kt_schmitt
xlogicrise logicrise yrise vdd 0 sg13g2_inv_2
* the top level's estimated wire loads on CMPOUT and CMP
cwoutrise outrise 0 1f
cwyrise yrise 0 2f

* INN ramps against the level, OUT falls
vresetfall resetfallsource 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
xrampfall vdd vbpfall rampfall resetfallsource neg ramp
xreffall levelsource reffall reference
xcmpfall vdd 0 reffall rampfall vbpfall en outfall kt_cmp
xschfall vdd 0 outfall yfall kt_schmitt
xlogicfall logicfall yfall vdd 0 sg13g2_inv_2
cwoutfall outfall 0 1f
cwyfall yfall 0 2f

.control
save v(half) v(ramprise) v(refrise) v(outrise) v(rampfall) v(reffall) v(outfall)
let worst = -1
let failed = 0
foreach millivolts 190 250 320 400
  let now = $millivolts / 1000
  alterparam level = $&now
  reset
  * stop 2 us after the crossing at a ramp of 9 mV/us, below the slowest corner's
  let stop = 4u + now / 9e3
  tran 10n $&stop 0 10n
  let halfway = v(half)[0]

  * time the rising case
  let crossrise = -1
  let edgerise = -1
  let startrise = 99
  let lowrise = -1
  meas tran crossrise when v(ramprise)=v(refrise) td=2.1u cross=1
  meas tran edgerise when v(outrise)=v(half) td=2.1u rise=1
  meas tran startrise find v(outrise) at=2.1u
  if crossrise lt 0 or edgerise lt 0
    echo "error: rising case at $millivolts mV was not timed"
    let failed = 1
  else
    let after = edgerise + 30n
    meas tran lowrise min v(outrise) from=$&after to=$&stop
    if startrise gt halfway or lowrise lt halfway
      echo "error: OUT makes no single clean edge in the rising case at $millivolts mV"
      let failed = 1
    end
    let risens = (edgerise - crossrise) * 1e9
    let slope = now / (crossrise - 2e-6) / 1e3
    echo "rise_{$millivolts}_ns = $&risens"
    echo "slope_{$millivolts}_mv_us = $&slope"
    if risens gt worst
      let worst = risens
    end
  end

  * time the falling case
  let crossfall = -1
  let edgefall = -1
  let startfall = -1
  let highfall = 99
  meas tran crossfall when v(rampfall)=v(reffall) td=2.1u cross=1
  meas tran edgefall when v(outfall)=v(half) td=2.1u fall=1
  meas tran startfall find v(outfall) at=2.1u
  if crossfall lt 0 or edgefall lt 0
    echo "error: falling case at $millivolts mV was not timed"
    let failed = 1
  else
    let after = edgefall + 30n
    meas tran highfall max v(outfall) from=$&after to=$&stop
    if startfall lt halfway or highfall gt halfway
      echo "error: OUT makes no single clean edge in the falling case at $millivolts mV"
      let failed = 1
    end
    let fallns = (edgefall - crossfall) * 1e9
    echo "fall_{$millivolts}_ns = $&fallns"
    if fallns gt worst
      let worst = fallns
    end
  end
end

* give the worse edge only when every case was timed cleanly
if failed = 0
  echo "worst_ns = $&worst"
end
.endc
.end
