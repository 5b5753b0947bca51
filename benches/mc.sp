KOHO-TICK mismatch sample at the nominal trim code
.param code=53
.include $ROOT/cells/koho_tick.sp
.include $ROOT/benches/fixture.sp

.control
save v(clk) v(en) i(vdd)
tran 20n 240u
set wr_singlescale
set wr_vecnames
wrdata osc.dat v(clk) i(vdd) v(en)
.endc
.end
