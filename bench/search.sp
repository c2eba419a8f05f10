DCO amplitude search from enable, search logic in d_cosim
.include dut.spice
.include coarse_code.spice
.include logic.spice
.include enable.spice

.param coarse=32 fine=32 ten=10n tstop=700n
.tran 20p {tstop}

.control
set wr_singlescale
set wr_vecnames
stop when v(done_late) > 0.5
run
let psup = -v(vdd)*vsup#branch - v(vth_src)*vvth#branch
wrdata search.txt v(outp) v(outn) v(bufp) v(bufn) v(above) v(done) v(sat) v(da3) v(da2) v(da1) v(da0) v(en) psup
.endc

.include ../build/bench/stress.spice
.end
