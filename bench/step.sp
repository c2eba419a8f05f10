DCO amplitude loop, one DAC code step from step to step+1 at a clock edge
.include dut.spice
.include coarse_code.spice

.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}
.param coarse=0 fine=32 step=8 tstep=125n tstop=285n

* The code changes at a rising clock edge, and the comparator judges it at the next falling edge.
vda3 da3 0 pwl(0 {vdd*bit(step, 3)} {tstep} {vdd*bit(step, 3)} {tstep+100p} {vdd*bit(step+1, 3)})
vda2 da2 0 pwl(0 {vdd*bit(step, 2)} {tstep} {vdd*bit(step, 2)} {tstep+100p} {vdd*bit(step+1, 2)})
vda1 da1 0 pwl(0 {vdd*bit(step, 1)} {tstep} {vdd*bit(step, 1)} {tstep+100p} {vdd*bit(step+1, 1)})
vda0 da0 0 pwl(0 {vdd*bit(step, 0)} {tstep} {vdd*bit(step, 0)} {tstep+100p} {vdd*bit(step+1, 0)})
.include enabled.spice

.tran 20p {tstop}

.control
set wr_singlescale
set wr_vecnames
save outp outn da0 clk
run
wrdata step.txt v(outp) v(outn) v(da0) v(clk)
.endc
.end
