DCO band edges, all banks on and all banks off
.include dut.spice
.include coarse_code.spice
.include fixed_code.spice
.include enabled.spice

.param coarse=63 fine=63 code=12 tstop=120n
.tran 20p {tstop}

.control
set wr_singlescale
set wr_vecnames
save outp outn
run
wrdata coverage_low.txt v(outp) v(outn)
alterparam coarse=0
alterparam fine=0
reset
run
wrdata coverage_high.txt v(outp) v(outn)
.endc
.end
