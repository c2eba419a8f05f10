* DUT AND WHAT SURROUNDS IT, BELOW THE SUPPLY AND IREF SOURCES OF EACH BENCH
.param vth=0.709 iref=20u

* REFERENCES
riref vdd iref 10meg
vvth vth_src 0 {vth}
rvth vth_src vth 1k
cvth vth 0 2p

* SEARCH CLOCK, 25 MHz
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 19.9n 40n)
rclk clk_src clk 200

* DAC CODE DRIVERS
xbufd3 d3 da3 vdd 0 sg13g2_buf_2
xbufd2 d2 da2 vdd 0 sg13g2_buf_2
xbufd1 d1 da1 vdd 0 sg13g2_buf_2
xbufd0 d0 da0 vdd 0 sg13g2_buf_2

* DUT
xdut vdd_dco 0 en clk iref vth c5 c4 c3 c2 c1 c0
+ f62 f61 f60 f59 f58 f57 f56 f55 f54 f53 f52 f51 f50 f49 f48 f47 f46 f45 f44 f43 f42 f41 f40
+ f39 f38 f37 f36 f35 f34 f33 f32 f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17
+ f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+ d3 d2 d1 d0 above bufp bufn outp outn dco

.include imbalance.spice

* LOGIC AND DIVIDER INPUT LOADS
cabove above 0 5f
cbufp bufp 0 20f
cbufn bufn 0 20f
