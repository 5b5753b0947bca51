KOHO-TICK start-up from enable, counted on CLK
.param code=53
.include $ROOT/cells/koho_tick.sp
.include $ROOT/benches/fixture.sp

.control
save v(clk) v(en)
tran 20n 620u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(clk) v(en)
.endc
.end
