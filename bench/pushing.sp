DCO frequency pushing at coarse 32, supply 25 mV either side
.include dut.spice
.include coarse_code.spice
.include fixed_code.spice
.include enabled.spice

.param coarse=32 fine=32 code=12 tstop=120n dvdd=-25m
.tran 20p {tstop}

.control
set wr_singlescale
set wr_vecnames
save outp outn vdd
run
wrdata pushing_low.txt v(outp) v(outn) v(vdd)
alterparam dvdd=25m
reset
run
wrdata pushing_high.txt v(outp) v(outn) v(vdd)
.endc
.end
