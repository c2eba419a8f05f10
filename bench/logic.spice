* SEARCH LOGIC IN ICARUS THROUGH D_COSIM
* Bridge delays are set explicitly, since XSPICE defaults to 1 ns.
* Port order of dco_search: clk en above, then code[3:0] done sat, most significant bit first.
aadc [clk en above] [clk_d en_d above_d] adc_logic
.model adc_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
asearch [clk_d en_d above_d] [code3_d code2_d code1_d code0_d done_d sat_d] search_rtl
.model search_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dco_search.vvp"] delay=10p
adac [code3_d code2_d code1_d code0_d done_d sat_d] [da3 da2 da1 da0 done sat] dac_logic
.model dac_logic dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=50p t_fall=50p)
rdone done 0 1meg
rsat sat 0 1meg

* DONE, 30 ns LATE, so a run can stop once the settled swing has been seen
alate done_d done_late_d done_delay
.model done_delay d_buffer(rise_delay=30n fall_delay=30n input_load=1f)
alate_out [done_late_d] [done_late] dac_late
.model dac_late dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
rdone_late done_late 0 1meg
