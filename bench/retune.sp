DCO band change after the search, one direct coarse step with no new search
.include dut.spice
.include logic.spice
.include enable.spice

.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}
.param from=63 to=0 fine=32 ten=10n tband=560n tstop=680n

* COARSE CODE from, THEN to
vc5 c5_src 0 pwl(0 {vdd*bit(from, 5)} {tband} {vdd*bit(from, 5)} {tband+100p} {vdd*bit(to, 5)})
rc5 c5_src c5 1k
vc4 c4_src 0 pwl(0 {vdd*bit(from, 4)} {tband} {vdd*bit(from, 4)} {tband+100p} {vdd*bit(to, 4)})
rc4 c4_src c4 1k
vc3 c3_src 0 pwl(0 {vdd*bit(from, 3)} {tband} {vdd*bit(from, 3)} {tband+100p} {vdd*bit(to, 3)})
rc3 c3_src c3 1k
vc2 c2_src 0 pwl(0 {vdd*bit(from, 2)} {tband} {vdd*bit(from, 2)} {tband+100p} {vdd*bit(to, 2)})
rc2 c2_src c2 1k
vc1 c1_src 0 pwl(0 {vdd*bit(from, 1)} {tband} {vdd*bit(from, 1)} {tband+100p} {vdd*bit(to, 1)})
rc1 c1_src c1 1k
vc0 c0_src 0 pwl(0 {vdd*bit(from, 0)} {tband} {vdd*bit(from, 0)} {tband+100p} {vdd*bit(to, 0)})
rc0 c0_src c0 1k
vband band 0 pwl(0 0 {tband} 0 {tband+100p} {vdd})

.tran 20p {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata retune.txt v(outp) v(outn) v(done) v(en) v(band)
.endc

.include ../build/bench/stress.spice
.end
