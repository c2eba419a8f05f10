DCO swing and detector output against the DAC code, stepped as the search steps it
.include dut.spice
.include coarse_code.spice
.include enable.spice

.param coarse=16 fine=32 ten=10n last=11
.func bit(value, k) {floor(value/2**k) - 2*floor(value/2**(k+1))}

* SEARCH TIMING
* The search logic holds START_CODE (8) from enable. EN at 10 ns passes the two
* synchroniser edges (45 and 85 ns) and the six hold edges (125 to 325 ns), so
* the first rising edge that may raise the code is at 365 ns, and each later
* one raises it again. The comparator judges each code at the falling edge
* 20 ns after its step, and the run ends 6 ns after the last code's edge, once
* ABOVE has settled. tlogic is the clock's mid-swing plus the two 10 ps bridge
* delays of the search logic, where its DAC bridge starts a 50 ps ramp.
.param start=8 tsearch=365n period=40n tlogic=73p tramp=50p
.func code(j) {min(start + j, last)}
.func at(j) {tsearch + (j - 1)*period + tlogic}
.param tstop={tsearch + (last - start - 1)*period + 26n}

* DAC CODE, start UNTIL tsearch, THEN ONE CODE A CLOCK UP TO last
vda3 da3 0 pwl(0 {vdd*bit(start, 3)}
+ {at(1)} {vdd*bit(start, 3)} {at(1)+tramp} {vdd*bit(code(1), 3)} {at(2)} {vdd*bit(code(1), 3)} {at(2)+tramp} {vdd*bit(code(2), 3)}
+ {at(3)} {vdd*bit(code(2), 3)} {at(3)+tramp} {vdd*bit(code(3), 3)} {at(4)} {vdd*bit(code(3), 3)} {at(4)+tramp} {vdd*bit(code(4), 3)}
+ {at(5)} {vdd*bit(code(4), 3)} {at(5)+tramp} {vdd*bit(code(5), 3)} {at(6)} {vdd*bit(code(5), 3)} {at(6)+tramp} {vdd*bit(code(6), 3)}
+ {at(7)} {vdd*bit(code(6), 3)} {at(7)+tramp} {vdd*bit(code(7), 3)})
vda2 da2 0 pwl(0 {vdd*bit(start, 2)}
+ {at(1)} {vdd*bit(start, 2)} {at(1)+tramp} {vdd*bit(code(1), 2)} {at(2)} {vdd*bit(code(1), 2)} {at(2)+tramp} {vdd*bit(code(2), 2)}
+ {at(3)} {vdd*bit(code(2), 2)} {at(3)+tramp} {vdd*bit(code(3), 2)} {at(4)} {vdd*bit(code(3), 2)} {at(4)+tramp} {vdd*bit(code(4), 2)}
+ {at(5)} {vdd*bit(code(4), 2)} {at(5)+tramp} {vdd*bit(code(5), 2)} {at(6)} {vdd*bit(code(5), 2)} {at(6)+tramp} {vdd*bit(code(6), 2)}
+ {at(7)} {vdd*bit(code(6), 2)} {at(7)+tramp} {vdd*bit(code(7), 2)})
vda1 da1 0 pwl(0 {vdd*bit(start, 1)}
+ {at(1)} {vdd*bit(start, 1)} {at(1)+tramp} {vdd*bit(code(1), 1)} {at(2)} {vdd*bit(code(1), 1)} {at(2)+tramp} {vdd*bit(code(2), 1)}
+ {at(3)} {vdd*bit(code(2), 1)} {at(3)+tramp} {vdd*bit(code(3), 1)} {at(4)} {vdd*bit(code(3), 1)} {at(4)+tramp} {vdd*bit(code(4), 1)}
+ {at(5)} {vdd*bit(code(4), 1)} {at(5)+tramp} {vdd*bit(code(5), 1)} {at(6)} {vdd*bit(code(5), 1)} {at(6)+tramp} {vdd*bit(code(6), 1)}
+ {at(7)} {vdd*bit(code(6), 1)} {at(7)+tramp} {vdd*bit(code(7), 1)})
vda0 da0 0 pwl(0 {vdd*bit(start, 0)}
+ {at(1)} {vdd*bit(start, 0)} {at(1)+tramp} {vdd*bit(code(1), 0)} {at(2)} {vdd*bit(code(1), 0)} {at(2)+tramp} {vdd*bit(code(2), 0)}
+ {at(3)} {vdd*bit(code(2), 0)} {at(3)+tramp} {vdd*bit(code(3), 0)} {at(4)} {vdd*bit(code(3), 0)} {at(4)+tramp} {vdd*bit(code(4), 0)}
+ {at(5)} {vdd*bit(code(4), 0)} {at(5)+tramp} {vdd*bit(code(5), 0)} {at(6)} {vdd*bit(code(5), 0)} {at(6)+tramp} {vdd*bit(code(6), 0)}
+ {at(7)} {vdd*bit(code(6), 0)} {at(7)+tramp} {vdd*bit(code(7), 0)})

* SEARCH LOGIC INPUT BRIDGE
* The bridge of bench/logic.spice stays, with nothing behind it. Its events halve
* ngspice's time step, and the settled swing depends on the step (1.3% higher at
* ff_hot with the bridge), so only with it does each code swing as in the search.
aadc [clk en above] [clk_d en_d above_d] adc_logic
.model adc_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)

* HIGHEST CODE, as a column for the post script
* ngspice 45 leaves a lone {last} on a source line unsubstituted, so it stands in an expression.
vlast code_last 0 {1*last}

.tran 20p {tstop}

.control
set wr_singlescale
set wr_vecnames
save outp outn xdut.pk xdut.ref clk en above da3 da2 da1 da0 code_last
run
wrdata staircase.txt v(outp) v(outn) v(xdut.pk) v(xdut.ref) v(clk) v(en) v(above) v(da3) v(da2) v(da1) v(da0) v(code_last)
.endc
.end
