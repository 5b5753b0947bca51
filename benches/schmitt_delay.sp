* KOHO-TICK Schmitt trigger delay, block alone
.include ramp_fixture.sp
.param level=0.25

* supplies, enable and level
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vneg neg 0 -0.3
vlevel levelsource 0 {level}
ren vdd en 10k

* comparator OUT rises into A, Y falls
vresetrise resetrisesource 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
xramprise vdd vbprise ramprise resetrisesource neg ramp
xrefrise levelsource refrise reference
xcmprise vdd 0 ramprise refrise vbprise en arise kt_cmp
xschrise vdd 0 arise yrise kt_schmitt
xlogicrise logicrise yrise vdd 0 sg13g2_inv_2
* the top level's estimated wire loads on CMPOUT and CMP
cwarise arise 0 1f
cwyrise yrise 0 2f

* comparator OUT falls into A, Y rises
vresetfall resetfallsource 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
xrampfall vdd vbpfall rampfall resetfallsource neg ramp
xreffall levelsource reffall reference
xcmpfall vdd 0 reffall rampfall vbpfall en afall kt_cmp
xschfall vdd 0 afall yfall kt_schmitt
xlogicfall logicfall yfall vdd 0 sg13g2_inv_2
cwafall afall 0 1f
cwyfall yfall 0 2f

.control
save v(half) v(arise) v(yrise) v(afall) v(yfall)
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

  * time Y falling on a rising A
  let inrise = -1
  let outfall = -1
  let startrise = -1
  let highrise = 99
  meas tran inrise when v(arise)=v(half) td=2.1u rise=1
  meas tran outfall when v(yrise)=v(half) td=2.1u fall=1
  meas tran startrise find v(yrise) at=2.1u
  if inrise lt 0 or outfall lt 0
    echo "error: Y falling at $millivolts mV was not timed"
    let failed = 1
  else
    let after = outfall + 10n
    meas tran highrise max v(yrise) from=$&after to=$&stop
    if startrise lt halfway or highrise gt halfway
      echo "error: Y makes no single clean edge on a rising A at $millivolts mV"
      let failed = 1
    end
    let fallns = (outfall - inrise) * 1e9
    echo "yfall_{$millivolts}_ns = $&fallns"
    if fallns gt worst
      let worst = fallns
    end
  end

  * time Y rising on a falling A
  let infall = -1
  let outrise = -1
  let startfall = 99
  let lowfall = -1
  meas tran infall when v(afall)=v(half) td=2.1u fall=1
  meas tran outrise when v(yfall)=v(half) td=2.1u rise=1
  meas tran startfall find v(yfall) at=2.1u
  if infall lt 0 or outrise lt 0
    echo "error: Y rising at $millivolts mV was not timed"
    let failed = 1
  else
    let after = outrise + 10n
    meas tran lowfall min v(yfall) from=$&after to=$&stop
    if startfall gt halfway or lowfall lt halfway
      echo "error: Y makes no single clean edge on a falling A at $millivolts mV"
      let failed = 1
    end
    let risens = (outrise - infall) * 1e9
    echo "yrise_{$millivolts}_ns = $&risens"
    if risens gt worst
      let worst = risens
    end
  end
end

* give the worse edge only when every case was timed cleanly
if failed = 0
  echo "worst_ns = $&worst"
end
.endc
.end
