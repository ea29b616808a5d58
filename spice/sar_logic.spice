* Calibration logic in d_cosim

.subckt sar_logic dvdd vss clk rst_n compare code7 code6 code5 code4 code3 code2 code1 code0 recal trip disable
+ trim4 trim3 trim2 trim1 trim0 half cal zero strobe
+ enable7 enable6 enable5 enable4 enable3 enable2 enable1 enable0 ready arm fault

* Input bridges, threshold at half of DVDD
Ainputs [clk rst_n compare code7 code6 code5 code4 code3 code2 code1 code0 recal trip disable]
+ [clk_d rst_n_d compare_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d recal_d
+ trip_d disable_d] sar_logic_in
.model sar_logic_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}

* Sequencer, compiled Icarus image of rtl/sar_cal.sv
Asequencer [clk_d rst_n_d compare_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d recal_d
+ trip_d disable_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d half_d cal_d zero_d strobe_d
+ enable7_d enable6_d enable5_d enable4_d enable3_d enable2_d enable1_d enable0_d ready_d arm_d fault_d] sar_cal_image
.model sar_cal_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar.vvp"]

* Output bridges into the buffer inputs
Aoutputs [trim4_d trim3_d trim2_d trim1_d trim0_d half_d cal_d zero_d strobe_d
+ enable7_d enable6_d enable5_d enable4_d enable3_d enable2_d enable1_d enable0_d ready_d arm_d fault_d]
+ [trim4_a trim3_a trim2_a trim1_a trim0_a half_a cal_a zero_a strobe_a
+ enable7_a enable6_a enable5_a enable4_a enable3_a enable2_a enable1_a enable0_a ready_a arm_a fault_a] sar_logic_out
.model sar_logic_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}

* Output buffers on DVDD
Xtrim4 trim4_a vss vss dvdd dvdd trim4 sky130_fd_sc_hd__buf_2
Xtrim3 trim3_a vss vss dvdd dvdd trim3 sky130_fd_sc_hd__buf_2
Xtrim2 trim2_a vss vss dvdd dvdd trim2 sky130_fd_sc_hd__buf_2
Xtrim1 trim1_a vss vss dvdd dvdd trim1 sky130_fd_sc_hd__buf_2
Xtrim0 trim0_a vss vss dvdd dvdd trim0 sky130_fd_sc_hd__buf_2
Xhalf half_a vss vss dvdd dvdd half sky130_fd_sc_hd__buf_2
Xcal cal_a vss vss dvdd dvdd cal sky130_fd_sc_hd__buf_2
Xzero zero_a vss vss dvdd dvdd zero sky130_fd_sc_hd__buf_2
Xstrobe strobe_a vss vss dvdd dvdd strobe sky130_fd_sc_hd__buf_2
Xenable7 enable7_a vss vss dvdd dvdd enable7 sky130_fd_sc_hd__buf_2
Xenable6 enable6_a vss vss dvdd dvdd enable6 sky130_fd_sc_hd__buf_2
Xenable5 enable5_a vss vss dvdd dvdd enable5 sky130_fd_sc_hd__buf_2
Xenable4 enable4_a vss vss dvdd dvdd enable4 sky130_fd_sc_hd__buf_2
Xenable3 enable3_a vss vss dvdd dvdd enable3 sky130_fd_sc_hd__buf_2
Xenable2 enable2_a vss vss dvdd dvdd enable2 sky130_fd_sc_hd__buf_2
Xenable1 enable1_a vss vss dvdd dvdd enable1 sky130_fd_sc_hd__buf_2
Xenable0 enable0_a vss vss dvdd dvdd enable0 sky130_fd_sc_hd__buf_2
Xready ready_a vss vss dvdd dvdd ready sky130_fd_sc_hd__buf_2
Xarm arm_a vss vss dvdd dvdd arm sky130_fd_sc_hd__buf_2
Xfault fault_a vss vss dvdd dvdd fault sky130_fd_sc_hd__buf_2

.ends sar_logic
