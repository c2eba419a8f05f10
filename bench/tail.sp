DCO tail DAC headroom from enable, full-scale code, lowest tank impedance
.include dut.spice
.include coarse_code.spice
.include fixed_code.spice
.include enable.spice

.param coarse=63 fine=63 code=15 ten=20n tstop=300n
.tran 20p {tstop}

* BIT DEVICE REPLICAS
* Each replica sees the gate and drain voltage of one bit device through a unity copy
* and gives its Vdsat. Devices inside the DAC are renumbered after extraction, while
* its net names survive, and the copies draw no current from the DUT.
egate replica_gate 0 xdut.nb 0 1
edrain0 replica_drain0 0 xdut.xdac.x0 0 1
edrain1 replica_drain1 0 xdut.xdac.x1 0 1
edrain2 replica_drain2 0 xdut.xdac.x2 0 1
edrain3 replica_drain3 0 xdut.xdac.x3 0 1
xreplica0 replica_drain0 replica_gate 0 0 sg13_lv_nmos w=50u l=0.5u ng=10
xreplica1 replica_drain1 replica_gate 0 0 sg13_lv_nmos w=100u l=0.5u ng=20
xreplica2 replica_drain2 replica_gate 0 0 sg13_lv_nmos w=200u l=0.5u ng=40
xreplica3 replica_drain3 replica_gate 0 0 sg13_lv_nmos w=400u l=0.5u ng=80

.control
set wr_singlescale
set wr_vecnames
save en xdut.tail xdut.nb xdut.xdac.x0 xdut.xdac.x1 xdut.xdac.x2 xdut.xdac.x3
+ @n.xreplica0.nsg13_lv_nmos[vdss] @n.xreplica1.nsg13_lv_nmos[vdss]
+ @n.xreplica2.nsg13_lv_nmos[vdss] @n.xreplica3.nsg13_lv_nmos[vdss]
run
let vdsat0 = @n.xreplica0.nsg13_lv_nmos[vdss]
let vdsat1 = @n.xreplica1.nsg13_lv_nmos[vdss]
let vdsat2 = @n.xreplica2.nsg13_lv_nmos[vdss]
let vdsat3 = @n.xreplica3.nsg13_lv_nmos[vdss]
wrdata tail.txt v(en) v(xdut.tail) v(xdut.nb) v(xdut.xdac.x0) v(xdut.xdac.x1) v(xdut.xdac.x2) v(xdut.xdac.x3)
+ vdsat0 vdsat1 vdsat2 vdsat3
.endc
.end
