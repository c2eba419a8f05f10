Trip point of the peak detector and comparator, driven through the tank impedance
.include ../spice/coil.spice

* rtank scales the drive to the loaded tank's impedance with trapezoidal steps, so the levels land as written.
.param vth=0.745 rtank=266 fdrive=2.4e9 buffers=0

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
vvth vth_src 0 {vth}
rvth vth_src vth 1k
cvth vth 0 2p
iibd vdd ibd 10u
ribd vdd ibd 10meg

* SEARCH CLOCK, 25 MHz
vclk clk_src 0 pulse({vdd} 0 10n 100p 100p 19.9n 40n)
rclk clk_src clk 200

* TANK
* The bench capacitor stands in for the banks and the core, so the tank resonates near 2.4 GHz.
xcoil outp outn vdd coil
ctank outp outn 2.86p

* DRIVE
* The swing target (Vpp) steps at each rising clock edge and is judged at the next falling edge.
* Steps are 1.2% around the middle of the trip window, and its limits fall between levels.
venv env 0 pwl(0 0.75 30n 0.75 31n 0.805 70n 0.805 71n 0.82 110n 0.82 111n 0.83
+ 150n 0.83 151n 0.84 190n 0.84 191n 0.85 230n 0.85 231n 0.86 270n 0.86 271n 0.87
+ 310n 0.87 311n 0.895 350n 0.895 351n 0.95)
bdrive outn outp i=v(env)/(2*{rtank})*sin(2*pi*{fdrive}*time)
rdrive outp outn 20k

* DETECTOR AND COMPARATOR
xdet outp outn vth ibd pk ref vdd 0 peak_det
xcmp pk ref clk above vdd 0 comparator
cabove above 0 5f

* BUFFERS, THE TANK'S OTHER LOADS
* By default 55 fF and 10 kohm per side stand in for them, which give the tank its swing within 1%.
* The switching buffers triple the run time and move the trip by less than one level.
* buffers=1 runs them.
.param real_buffers={buffers}
.if (real_buffers == 1)
xbufp outp bufp vdd 0 buffer
xbufn outn bufn vdd 0 buffer
cbufp bufp 0 20f
cbufn bufn 0 20f
.else
cinp outp 0 55f
rinp outp vdd 10k
cinn outn 0 55f
rinn outn vdd 10k
.endif

.tran 20p 376n 0 20p

.control
set wr_singlescale
set wr_vecnames
save outp outn clk above vdd
run
wrdata trip.txt v(outp) v(outn) v(clk) v(above) v(vdd)
.endc
.end
