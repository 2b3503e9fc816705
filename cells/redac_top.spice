* Whole IP: every analog block, and the logic behind a kit buffer on each analog control

.include redac_core.spice
.include redac_follower.spice
.include redac_sink.spice
.include redac_comparator.spice
.include redac_bias.spice

.subckt redac_analog VDDA VSS bit rel samp sink_en comp_pwr t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 comp_q node hold vout
Xcore VDDA VSS bit rel samp t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 node buf hold vout redac_core
Xfirst VDDA VSS ib_first node buf buf redac_follower
Xsecond VDDA VSS ib_second hold vout vout redac_follower rated_load=1
Xsink VDDA VSS sink_en ib_sink node redac_sink
Xcomparator VDDA VSS comp_pwr node comp_q redac_comparator
Xbias VDDA VSS ib_first ib_second ib_sink redac_bias
* wire estimates: the routes between the drawn core and the blocks not drawn yet
Cwire_node node VSS 30f
Cwire_buf buf VSS 10f
Cwire_hold hold VSS 5f
.ends redac_analog

.subckt redac_top VDDA VDDD VSS clk_bit clk_cal rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ cal_start trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_in6 trim_in7 trim_in8 trim_in9 trim_in10 trim_in11
+ cal_busy cal_done cal_fail trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 trim_out6 trim_out7 trim_out8 trim_out9
+ trim_out10 trim_out11 valid vout

* LOGIC
Xlogic VDDD VSS clk_bit clk_cal rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 cal_start trim_load
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 trim_in6 trim_in7 trim_in8 trim_in9 trim_in10 trim_in11 comp_q
+ l_bit l_rel l_samp l_sink l_pwr trim_out0 trim_out1 trim_out2 trim_out3 trim_out4 trim_out5 trim_out6 trim_out7 trim_out8
+ trim_out9 trim_out10 trim_out11 cal_busy cal_done cal_fail valid redac_logic

* ANALOG CONTROLS ON VDDA
* each gate that drives an analog block runs from VDDA, so a VDDD offset cannot open a switch
Xbuf_bit l_bit VSS VSS VDDA VDDA bit sky130_fd_sc_hd__buf_2
Xbuf_rel l_rel VSS VSS VDDA VDDA rel sky130_fd_sc_hd__buf_2
Xbuf_samp l_samp VSS VSS VDDA VDDA samp sky130_fd_sc_hd__buf_2
Xbuf_sink l_sink VSS VSS VDDA VDDA sink_en sky130_fd_sc_hd__buf_1
Xbuf_pwr l_pwr VSS VSS VDDA VDDA comp_pwr sky130_fd_sc_hd__buf_1
Xbuf_t0 trim_out0 VSS VSS VDDA VDDA t0 sky130_fd_sc_hd__buf_1
Xbuf_t1 trim_out1 VSS VSS VDDA VDDA t1 sky130_fd_sc_hd__buf_1
Xbuf_t2 trim_out2 VSS VSS VDDA VDDA t2 sky130_fd_sc_hd__buf_1
Xbuf_t3 trim_out3 VSS VSS VDDA VDDA t3 sky130_fd_sc_hd__buf_1
Xbuf_t4 trim_out4 VSS VSS VDDA VDDA t4 sky130_fd_sc_hd__buf_1
Xbuf_t5 trim_out5 VSS VSS VDDA VDDA t5 sky130_fd_sc_hd__buf_1
Xbuf_t6 trim_out6 VSS VSS VDDA VDDA t6 sky130_fd_sc_hd__buf_1
Xbuf_t7 trim_out7 VSS VSS VDDA VDDA t7 sky130_fd_sc_hd__buf_1
Xbuf_t8 trim_out8 VSS VSS VDDA VDDA t8 sky130_fd_sc_hd__buf_1
Xbuf_t9 trim_out9 VSS VSS VDDA VDDA t9 sky130_fd_sc_hd__buf_1
Xbuf_t10 trim_out10 VSS VSS VDDA VDDA t10 sky130_fd_sc_hd__buf_1
Xbuf_t11 trim_out11 VSS VSS VDDA VDDA t11 sky130_fd_sc_hd__buf_1

* ANALOG
Xanalog VDDA VSS bit rel samp sink_en comp_pwr t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 comp_q node hold vout redac_analog
.ends redac_top
