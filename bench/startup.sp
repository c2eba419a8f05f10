DCO start-up at the start code from enable
.include dut.spice
.include coarse_code.spice
.include fixed_code.spice
.include enable.spice

.param coarse=32 fine=32 ten=20n tstop=320n
.tran 20p {tstop}

.control
set wr_singlescale
set wr_vecnames
save outp outn en
run
wrdata startup.txt v(outp) v(outn) v(en)
.endc
.end
