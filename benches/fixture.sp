* oscillator fixture: supply, enable, trim pins and loads
.param t6='floor(code/64)' t5='floor(code/32)-2*floor(code/64)' t4='floor(code/16)-2*floor(code/32)'
.param t3='floor(code/8)-2*floor(code/16)' t2='floor(code/4)-2*floor(code/8)'
.param t1='floor(code/2)-2*floor(code/4)' t0='code-2*floor(code/2)'

Vdd vdd 0 pwl(0 {vstart} {tramp} {vsup})
Xdut vdd 0 en trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk rdy koho_tick

* enable through a driver's resistance, 2 ns edges, from enstart to high at ten, low from toff to ton
Ven en_src 0 pwl(0 {enstart} {ten} {enstart} {ten+2n} {vsup} {toff} {vsup} {toff+2n} 0 {ton} 0 {ton+2n} {vsup})
Ren en_src en 1k

* static trim pins through 10 kOhm, driven from the same supply
Vt6 s6 0 pwl(0 {vstart*t6} {tramp} {vsup*t6})
Vt5 s5 0 pwl(0 {vstart*t5} {tramp} {vsup*t5})
Vt4 s4 0 pwl(0 {vstart*t4} {tramp} {vsup*t4})
Vt3 s3 0 pwl(0 {vstart*t3} {tramp} {vsup*t3})
Vt2 s2 0 pwl(0 {vstart*t2} {tramp} {vsup*t2})
Vt1 s1 0 pwl(0 {vstart*t1} {tramp} {vsup*t1})
Vt0 s0 0 pwl(0 {vstart*t0} {tramp} {vsup*t0})
Rt6 s6 trim6 10k
Rt5 s5 trim5 10k
Rt4 s4 trim4 10k
Rt3 s3 trim3 10k
Rt2 s2 trim2 10k
Rt1 s1 trim1 10k
Rt0 s0 trim0 10k

* loads: a counter's clock input and a flag input off the block, plus routing
Cclk clk 0 20f
Crdy rdy 0 10f
