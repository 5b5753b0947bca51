KOHO-TICK trim DAC sweep

* Supply the logic levels
vsupply vdd 0 {vdd}

* Sense the resistor string at its top
vbias rnode 0 0.25
vsense rnode rtop 0
xresistor rtop 0 t0 t1 t2 kt_rarray
rt0 t0 t0drive 2k
rt1 t1 t1drive 2k
rt2 t2 t2drive 2k
vt0 t0drive 0 0
vt1 t1drive 0 0
vt2 t2drive 0 0

* Charge the C1 node from reset in phase A with the mirror's 40 nA
icharge 0 c1 40n
xcapacitor c1 0 b0 b1 b2 b3 b4 kt_carray
xswitches 0 c1 c2 rnode v1 v2 pa pb ra rb kt_switches
ccomparator_plus v1 0 5f
ccomparator_minus v2 0 5f
cmirror c1 0 2f
ccapacitor2 c2 0 2.42p
rb0 b0 b0drive 2k
rb1 b1 b1drive 2k
rb2 b2 b2drive 2k
rb3 b3 b3drive 2k
rb4 b4 b4drive 2k
vb0 b0drive 0 0
vb1 b1drive 0 0
vb2 b2drive 0 0
vb3 b3drive 0 0
vb4 b4drive 0 0

* Drive phase A
rpa pa padrive 2k
rpb pb pbdrive 2k
rra ra radrive 2k
rrb rb rbdrive 2k
vpa padrive 0 {vdd}
vpb pbdrive 0 0
vra radrive 0 pulse({vdd} 0 1u 5n 5n 20u 40u)
vrb rbdrive 0 {vdd}

.control
* Keep every result vector in the constant plot, so that a failed analysis
* leaves the sentinel in place instead of an earlier code's value.
let resistance = vector(128)*0
let capacitance = vector(128)*0
let high = 0
let code = 0
let coarse = 0
let fine = 0
let bit = 0
let level = 0
let value = 0
let release = 41e-6
let swing = 0.25

* Read the supply for logic high
op
let high = v(vdd)
destroy all
if high le 0.5
  echo "ERROR supply not read"
  quit 1
end

* Measure the node by its ramp from reset for each fine code
* A small-signal probe is not used, because the floating plate of an off bit
* leaks at 70 C and loads the ramp as it does in the oscillator. The T lines do
* not reach this node, so each fine code is ramped once for all coarse codes.
let fine_code = 0
let charge_capacitance = vector(32)*0
while fine_code lt 32
  let fine = fine_code
  let bit = 0
  while bit lt 5
    let level = high*(fine - 2*floor(fine/2))
    alter vb$&bit dc = $&level
    let fine = floor(fine/2)
    let bit = bit + 1
  end
  let value = -1
  tran 500n 60u
  let ramp = v(c1)
  let instant = time
  let sample = length(instant) - 1
  let crossing = -1
  while sample gt 0
    if ramp[sample - 1] lt swing
      if ramp[sample] ge swing
        let crossing = instant[sample - 1] + (swing - ramp[sample - 1])*(instant[sample] - instant[sample - 1])/(ramp[sample] - ramp[sample - 1])
      end
      break
    end
    let sample = sample - 1
  end
  if crossing gt release
    let value = 40e-9*(crossing - release)/swing
  end
  destroy all
  if value le 0
    echo "ERROR node charge not measured at fine code $&fine_code"
    quit 1
  end
  let charge_capacitance[fine_code] = value
  let fine_code = fine_code + 1
end

* Measure the string at every code
while code lt 128
  let coarse = floor(code/32)
  let fine = code - 32*coarse
  let capacitance[code] = charge_capacitance[fine]
  let level = high*(coarse lt 1)
  alter vt0 dc = $&level
  let level = high*(coarse lt 2)
  alter vt1 dc = $&level
  let level = high*(coarse lt 3)
  alter vt2 dc = $&level
  let bit = 0
  while bit lt 5
    let level = high*(fine - 2*floor(fine/2))
    alter vb$&bit dc = $&level
    let fine = floor(fine/2)
    let bit = bit + 1
  end

  let value = -1
  op
  let value = 0.25/i(vsense)
  destroy all
  if value le 0
    echo "ERROR resistance not measured at code $&code"
    quit 1
  end
  let resistance[code] = value
  let code = code + 1
end

* Take the frequency from the RC law of the period, without comparator delay
let frequency = 1/(resistance*capacitance)
let step = 100*(frequency[0,126]/frequency[1,127] - 1)
let max_step = vecmax(abs(step))
let min_step = vecmin(step)
let span_up = 100*(frequency[0]/frequency[53] - 1)
let span_down = 100*(1 - frequency[127]/frequency[53])
let step_31 = step[31]
let step_63 = step[63]
let step_95 = step[95]

* Print the figures
let r0_mohm = resistance[0]/1e6
let r1_mohm = resistance[32]/1e6
let r2_mohm = resistance[64]/1e6
let r3_mohm = resistance[96]/1e6
let c0_pf = capacitance[0]*1e12
let c31_pf = capacitance[31]*1e12
let c53_pf = capacitance[53]*1e12
let lsb_ff = (capacitance[1] - capacitance[0])*1e15
echo "r0_mohm = $&r0_mohm"
echo "r1_mohm = $&r1_mohm"
echo "r2_mohm = $&r2_mohm"
echo "r3_mohm = $&r3_mohm"
echo "c0_pf = $&c0_pf"
echo "c31_pf = $&c31_pf"
echo "c53_pf = $&c53_pf"
echo "lsb_ff = $&lsb_ff"
echo "max_step_pct = $&max_step"
echo "min_step_pct = $&min_step"
echo "span_up_pct = $&span_up"
echo "span_down_pct = $&span_down"
echo "step_31_pct = $&step_31"
echo "step_63_pct = $&step_63"
echo "step_95_pct = $&step_95"

* Write the law of every code for the trim curve
echo $&frequency > trim_law.txt
.endc

.end
