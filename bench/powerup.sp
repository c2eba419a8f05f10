DCO power-up, VDD ramped from 0 V with EN low, then EN and the search
.include ../spice/dco.spice
.include cells.spice
.include fine_code.spice
.include coarse_code.spice
.include logic.spice

.param coarse=32 fine=32 ramp=1u wait=2u ten={ramp+wait} tstop={ten+700n}

* SUPPLY AND REFERENCES
* IREF flows before VDD rises, as from a reference on a supply of its own.
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vpin vdd vdd_dco 0
iiref 0 iref {iref}
.include harness.spice
.include enable.spice

.tran 20p {tstop}

.control
set wr_singlescale
set wr_vecnames
stop when v(done_late) > 0.5
run
let psup = -v(vdd)*vsup#branch - v(vth_src)*vvth#branch
wrdata powerup.txt v(outp) v(outn) v(bufp) v(bufn) v(above) v(done) v(sat) v(da3) v(da2) v(da1) v(da0) v(en) psup v(vdd)
.endc

.include ../build/bench/stress.spice
.end
