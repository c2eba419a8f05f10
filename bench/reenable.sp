DCO search, EN low for 100 ns after the search has finished, then the search again
.include dut.spice
.include coarse_code.spice
.include logic.spice

.param coarse=32 fine=32 ten=10n toff=700n ton=800n tstop=1500n
ven en_src 0 pwl(0 0 {ten} 0 {ten+100p} {vdd} {toff} {vdd} {toff+100p} 0 {ton} 0 {ton+100p} {vdd})
ren en_src en 200

* The second run starts from the same seeded imbalance as the first.
.include imbalance_again.spice

.tran 20p {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata reenable.txt v(outp) v(outn) v(done) v(sat) v(en)
.endc

.include ../build/bench/stress.spice
.end
