DCO band change at a forced DAC code, no search
.include dut.spice
.include fixed_code.spice
.include enabled.spice

.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}
.param from=7 to=56 code=10 fine=32 tband=100n tsave=70n tstop=160n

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

* Nothing is kept before tsave, so the stress probes see the settled swing at
* from for the last 30 ns and then the change.
.tran 20p {tstop} {tsave}

.control
set wr_singlescale
set wr_vecnames
run
wrdata retune_forced.txt v(outp) v(outn) v(band) v(xdut.nb)
.endc

.include ../build/bench/stress.spice
.end
