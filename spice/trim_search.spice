.subckt trim_search vdd vss clk rst_n cmp done trim4 trim3 trim2 trim1 trim0

* bridges refer to ground and to the vdd parameter, so vss must be the bench ground
ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] search_in
.model search_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

asearch [clk_d rst_n_d cmp_d] [done_d trim4_d trim3_d trim2_d trim1_d trim0_d] search_logic
.model search_logic d_cosim simulation="$ROOT/build/cosim/trim_search.so" delay=100p

aout [done_d trim4_d trim3_d trim2_d trim1_d trim0_d] [done_x trim4_x trim3_x trim2_x trim1_x trim0_x] search_out
.model search_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* bridge outputs are ideal, so each drives the next stage through 1 kOhm
rdone done_x done 1k
rtrim4 trim4_x trim4 1k
rtrim3 trim3_x trim3 1k
rtrim2 trim2_x trim2 1k
rtrim1 trim1_x trim1 1k
rtrim0 trim0_x trim0 1k
.ends
