.subckt redac_logic VDDD VSS clk_bit clk_cal rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ cal_start trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_in6 trim_in7 trim_in8
+ trim_in9 trim_in10 trim_in11 comp_q drv_bit drv_rel samp sink_en comp_pwr trim_out0 trim_out1 trim_out2
+ trim_out3 trim_out4 trim_out5 trim_out6 trim_out7 trim_out8 trim_out9 trim_out10 trim_out11 cal_busy
+ cal_done cal_fail valid

* INPUT BRIDGES
* One threshold at half the supply leaves no unknown band, so a slow clock edge is never read as an extra edge.
Ain_clk_bit [%vd(clk_bit VSS)] [d_clk_bit] logic_input
Ain_clk_cal [%vd(clk_cal VSS)] [d_clk_cal] logic_input
Ain_rst_n [%vd(rst_n VSS)] [d_rst_n] logic_input
Ain_code0 [%vd(code0 VSS)] [d_code0] logic_input
Ain_code1 [%vd(code1 VSS)] [d_code1] logic_input
Ain_code2 [%vd(code2 VSS)] [d_code2] logic_input
Ain_code3 [%vd(code3 VSS)] [d_code3] logic_input
Ain_code4 [%vd(code4 VSS)] [d_code4] logic_input
Ain_code5 [%vd(code5 VSS)] [d_code5] logic_input
Ain_code6 [%vd(code6 VSS)] [d_code6] logic_input
Ain_code7 [%vd(code7 VSS)] [d_code7] logic_input
Ain_code8 [%vd(code8 VSS)] [d_code8] logic_input
Ain_code9 [%vd(code9 VSS)] [d_code9] logic_input
Ain_cal_start [%vd(cal_start VSS)] [d_cal_start] logic_input
Ain_trim_load [%vd(trim_load VSS)] [d_trim_load] logic_input
Ain_trim_in0 [%vd(trim_in0 VSS)] [d_trim_in0] logic_input
Ain_trim_in1 [%vd(trim_in1 VSS)] [d_trim_in1] logic_input
Ain_trim_in2 [%vd(trim_in2 VSS)] [d_trim_in2] logic_input
Ain_trim_in3 [%vd(trim_in3 VSS)] [d_trim_in3] logic_input
Ain_trim_in4 [%vd(trim_in4 VSS)] [d_trim_in4] logic_input
Ain_trim_in5 [%vd(trim_in5 VSS)] [d_trim_in5] logic_input
Ain_trim_in6 [%vd(trim_in6 VSS)] [d_trim_in6] logic_input
Ain_trim_in7 [%vd(trim_in7 VSS)] [d_trim_in7] logic_input
Ain_trim_in8 [%vd(trim_in8 VSS)] [d_trim_in8] logic_input
Ain_trim_in9 [%vd(trim_in9 VSS)] [d_trim_in9] logic_input
Ain_trim_in10 [%vd(trim_in10 VSS)] [d_trim_in10] logic_input
Ain_trim_in11 [%vd(trim_in11 VSS)] [d_trim_in11] logic_input
Ain_comp_q [%vd(comp_q VSS)] [d_comp_q] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RTL IN ICARUS
Alogic [ d_clk_bit d_clk_cal d_rst_n d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8
+ d_code9 d_cal_start d_trim_load d_trim_in0 d_trim_in1 d_trim_in2 d_trim_in3 d_trim_in4 d_trim_in5 d_trim_in6
+ d_trim_in7 d_trim_in8 d_trim_in9 d_trim_in10 d_trim_in11 d_comp_q ]
+ [ d_drv_bit d_drv_rel d_samp d_sink_en d_comp_pwr d_trim_out0 d_trim_out1 d_trim_out2 d_trim_out3
+ d_trim_out4 d_trim_out5 d_trim_out6 d_trim_out7 d_trim_out8 d_trim_out9 d_trim_out10 d_trim_out11 d_cal_busy
+ d_cal_done d_cal_fail d_valid ] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/redac_logic.vvp"] delay=10p

* OUTPUT BRIDGES
Aout_drv_bit [d_drv_bit] [%vd(drv_bit VSS)] logic_output
Aout_drv_rel [d_drv_rel] [%vd(drv_rel VSS)] logic_output
Aout_samp [d_samp] [%vd(samp VSS)] logic_output
Aout_sink_en [d_sink_en] [%vd(sink_en VSS)] logic_output
Aout_comp_pwr [d_comp_pwr] [%vd(comp_pwr VSS)] logic_output
Aout_trim_out0 [d_trim_out0] [%vd(trim_out0 VSS)] logic_output
Aout_trim_out1 [d_trim_out1] [%vd(trim_out1 VSS)] logic_output
Aout_trim_out2 [d_trim_out2] [%vd(trim_out2 VSS)] logic_output
Aout_trim_out3 [d_trim_out3] [%vd(trim_out3 VSS)] logic_output
Aout_trim_out4 [d_trim_out4] [%vd(trim_out4 VSS)] logic_output
Aout_trim_out5 [d_trim_out5] [%vd(trim_out5 VSS)] logic_output
Aout_trim_out6 [d_trim_out6] [%vd(trim_out6 VSS)] logic_output
Aout_trim_out7 [d_trim_out7] [%vd(trim_out7 VSS)] logic_output
Aout_trim_out8 [d_trim_out8] [%vd(trim_out8 VSS)] logic_output
Aout_trim_out9 [d_trim_out9] [%vd(trim_out9 VSS)] logic_output
Aout_trim_out10 [d_trim_out10] [%vd(trim_out10 VSS)] logic_output
Aout_trim_out11 [d_trim_out11] [%vd(trim_out11 VSS)] logic_output
Aout_cal_busy [d_cal_busy] [%vd(cal_busy VSS)] logic_output
Aout_cal_done [d_cal_done] [%vd(cal_done VSS)] logic_output
Aout_cal_fail [d_cal_fail] [%vd(cal_fail VSS)] logic_output
Aout_valid [d_valid] [%vd(valid VSS)] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.ends redac_logic
