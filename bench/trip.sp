Trip point of the peak detector and comparator, driven through the tank impedance
.include ../spice/coil.spice
.include cells.spice
.include coarse_code.spice

* rtank scales the drive to the loaded tank's impedance, so the swing lands near its target.
.param vth=0.709 iref=20u coarse=32 rtank=257 fdrive=2.4e9 first=0.83 step=0.032

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
iiref vdd iref {iref}
vvth vth_src 0 {vth}
rvth vth_src vth 1k
cvth vth 0 2p
ven en_src 0 {vdd}
ren en_src en 200

* SEARCH CLOCK, 25 MHz, as the whole-DCO benches drive it
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 19.9n 40n)
rclk clk_src clk 200

* BIAS
* NB and VG end in the gate loads of the DAC and the core gate network.
xbias iref en c5 c4 c3 nb vg ibd vdd 0 bias
cnb nb 0 3p
cvg vg 0 1p

* TANK
* The bench capacitor stands in for the banks and the core, so the tank resonates near 2.4 GHz.
xcoil outp outn vdd coil
ctank outp outn 2.86p
bdrive outn outp i=v(env)/(2*{rtank})*sin(2*pi*{fdrive}*time)
rdrive outp outn 20k

* DETECTOR, COMPARATOR AND BUFFERS
xdet outp outn vth ibd pk ref vdd 0 peak_det
xcmp pk ref clk en above vdd 0 comparator
cabove above 0 5f
xbufp outp bufp en vdd 0 buffer
xbufn outn bufn en vdd 0 buffer
cbufp bufp 0 20f
cbufn bufn 0 20f

* SUCCESSIVE APPROXIMATION OF THE SWING
* The falling edge at 25 ns lets PK settle. From the edge at 65 ns on, ABOVE is
* taken 5 ns after each edge and the swing target moves against it by step,
* step/2, ... step/32, so the edge at 305 ns judges a level within 1 mV of the
* threshold.
vcap1 cap1 0 pwl(0 0 70n 0 70.1n {vdd})
vcap2 cap2 0 pwl(0 0 110n 0 110.1n {vdd})
vcap3 cap3 0 pwl(0 0 150n 0 150.1n {vdd})
vcap4 cap4 0 pwl(0 0 190n 0 190.1n {vdd})
vcap5 cap5 0 pwl(0 0 230n 0 230.1n {vdd})
vcap6 cap6 0 pwl(0 0 270n 0 270.1n {vdd})
aadc [above cap1 cap2 cap3 cap4 cap5 cap6] [above_d cap1_d cap2_d cap3_d cap4_d cap5_d cap6_d] adc_logic
.model adc_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
aff1 above_d cap1_d null null high1_d null judge
aff2 above_d cap2_d null null high2_d null judge
aff3 above_d cap3_d null null high3_d null judge
aff4 above_d cap4_d null null high4_d null judge
aff5 above_d cap5_d null null high5_d null judge
aff6 above_d cap6_d null null high6_d null judge
.model judge d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
adac [high1_d high2_d high3_d high4_d high5_d high6_d] [high1 high2 high3 high4 high5 high6] dac_logic
.model dac_logic dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=50p t_fall=50p)
benv target 0 v={first}
+ + (time > 70n ? step*(1 - 2*v(high1)) : 0)
+ + (time > 110n ? step/2*(1 - 2*v(high2)) : 0)
+ + (time > 150n ? step/4*(1 - 2*v(high3)) : 0)
+ + (time > 190n ? step/8*(1 - 2*v(high4)) : 0)
+ + (time > 230n ? step/16*(1 - 2*v(high5)) : 0)
+ + (time > 270n ? step/32*(1 - 2*v(high6)) : 0)
renv target env 1k
cenv env 0 0.3p

.tran 20p 312n 0 20p

.control
set wr_singlescale
set wr_vecnames
save outp outn clk above vdd env pk ref
run
wrdata trip.txt v(outp) v(outn) v(clk) v(above) v(vdd) v(pk) v(ref)
.endc
.end
