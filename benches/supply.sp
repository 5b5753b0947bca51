KOHO-TICK supply sensitivity from 1.08 V to 1.32 V
.param code=53
.include $ROOT/cells/koho_tick.sp
.include $ROOT/benches/fixture.sp

.control
save v(clk) v(en) i(vdd)
set wr_singlescale
set wr_vecnames

* low end of the supply range
alterparam vdd=1.08
reset
tran 20n 240u
wrdata supply_low.dat v(clk) v(en)

* high end of the supply range
alterparam vdd=1.32
reset
tran 20n 240u
wrdata supply_high.dat v(clk) v(en)
.endc
.end
