DCO tail DAC headroom from enable, full-scale code, lowest tank impedance
.include dut.spice
.include coarse_code.spice
.include fixed_code.spice
.include enable.spice

.param coarse=63 fine=63 code=15 ten=20n tstop=300n
.tran 20p {tstop}

.control
set wr_singlescale
set wr_vecnames
save en tail @n.xdut.xdac.xm0.nsg13_lv_nmos[vsat] @n.xdut.xdac.xm1.nsg13_lv_nmos[vsat]
+ @n.xdut.xdac.xm2.nsg13_lv_nmos[vsat] @n.xdut.xdac.xm3.nsg13_lv_nmos[vsat]
run
let unit0 = @n.xdut.xdac.xm0.nsg13_lv_nmos[vsat]
let unit1 = @n.xdut.xdac.xm1.nsg13_lv_nmos[vsat]
let unit2 = @n.xdut.xdac.xm2.nsg13_lv_nmos[vsat]
let unit3 = @n.xdut.xdac.xm3.nsg13_lv_nmos[vsat]
wrdata tail.txt v(en) unit0 unit1 unit2 unit3
.endc
.end
