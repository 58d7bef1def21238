.subckt seq clk test_en comp inj_en sample cmp_clk det_en pass fail vdd vss

* input buffers
xbclk clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_2
xbten test_en vss vss vdd vdd test_en_buf sky130_fd_sc_hd__buf_1
xbcomp comp vss vss vdd vdd comp_buf sky130_fd_sc_hd__buf_1

* to logic
aadc [clk_buf test_en_buf comp_buf] [clk_d test_en_d comp_d] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* delay stands for the clock-to-output time of the kit's reset flops
alogic [clk_d test_en_d comp_d] [inj_en_d sample_d cmp_clk_d det_en_d pass_d fail_d] seq_logic
.model seq_logic d_cosim simulation="$ROOT/build/cosim/seq_cosim.so" delay=300p

* from logic
adac [inj_en_d sample_d cmp_clk_d det_en_d pass_d fail_d]
+ [inj_en_a sample_a cmp_clk_a det_en_a pass_a fail_a] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=60p t_fall=60p

* output buffers
xbinj inj_en_a vss vss vdd vdd inj_en sky130_fd_sc_hd__buf_2
xbsample sample_a vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xbcmp cmp_clk_a vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xbdet det_en_a vss vss vdd vdd det_en sky130_fd_sc_hd__buf_2

* flags drive 1 pF board loads
xbpass pass_a vss vss vdd vdd pass sky130_fd_sc_hd__buf_8
xbfail fail_a vss vss vdd vdd fail sky130_fd_sc_hd__buf_8
.ends
