DCO supply current with EN low and the search clock running
.include dut.spice
.include coarse_code.spice
.include fixed_code.spice

.param coarse=32 fine=32 code=8 tstop=200n
ven en_src 0 0
ren en_src en 200

.tran 20p {tstop}

.control
set wr_singlescale
set wr_vecnames
save vpin#branch vvth#branch en
run
let ipin = vpin#branch
let ivth = -vvth#branch
wrdata idle.txt v(en) ipin ivth
.endc
.end
