DCO band change after the search, coarse 48 to 16 to 0 with no new search
.include dut.spice
.include logic.spice
.include enable.spice

.param fine=32 ten=10n tband1=680n tband2=780n tstop=880n

* COARSE CODE 48, THEN 16, THEN 0
vc5 c5_src 0 pwl(0 {vdd} {tband1} {vdd} {tband1+100p} 0)
rc5 c5_src c5 1k
vc4 c4_src 0 pwl(0 {vdd} {tband2} {vdd} {tband2+100p} 0)
rc4 c4_src c4 1k
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

.tran 20p {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata retune.txt v(outp) v(outn) v(done) v(en) v(c5) v(c4)
.endc

.include ../build/bench/stress.spice
.end
