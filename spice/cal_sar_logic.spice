* Trim search logic in d_cosim

.subckt cal_sar_logic CLK RST_N EARLY OVERRIDE_EN OVR4 OVR3 OVR2 OVR1 OVR0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PULSE_EN
+ CAL_EN CAL_DONE VDD VSS

* Input receivers
xin_clk clk_rx CLK VDD VSS sg13g2_buf_1
xin_rst_n rst_n_rx RST_N VDD VSS sg13g2_buf_1
xin_early early_rx EARLY VDD VSS sg13g2_buf_1
xin_override_en override_en_rx OVERRIDE_EN VDD VSS sg13g2_buf_1
xin_ovr4 ovr4_rx OVR4 VDD VSS sg13g2_buf_1
xin_ovr3 ovr3_rx OVR3 VDD VSS sg13g2_buf_1
xin_ovr2 ovr2_rx OVR2 VDD VSS sg13g2_buf_1
xin_ovr1 ovr1_rx OVR1 VDD VSS sg13g2_buf_1
xin_ovr0 ovr0_rx OVR0 VDD VSS sg13g2_buf_1

* Bridges into the logic
* Both kinds of bridge are referred to node 0, not to VSS, so keep the logic ground of a bench near 0 V.
ain [clk_rx rst_n_rx early_rx override_en_rx ovr4_rx ovr3_rx ovr2_rx ovr1_rx ovr0_rx]
+ [clk_d rst_n_d early_d override_en_d ovr4_d ovr3_d ovr2_d ovr1_d ovr0_d] cal_sar_receive
.model cal_sar_receive adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Search logic in Icarus
* ivlng maps the inputs and then the outputs to the module's ports in declaration order, each bus MSB first.
* ngspice passes sim_args in lower case and never expands $ROOT. Outside signoff, run from a folder that holds a
* link named $root to the project root, and check the log for "Unable to open input file".
acal_sar [clk_d rst_n_d early_d override_en_d ovr4_d ovr3_d ovr2_d ovr1_d ovr0_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d pulse_en_d cal_en_d cal_done_d] cal_sar_vvp
.model cal_sar_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sar.vvp"] delay=100p

* Bridges out of the logic
aout [trim4_d trim3_d trim2_d trim1_d trim0_d pulse_en_d cal_en_d cal_done_d]
+ [trim4_tx trim3_tx trim2_tx trim1_tx trim0_tx pulse_en_tx cal_en_tx cal_done_tx] cal_sar_send
.model cal_sar_send dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* Output drivers
xout_trim4 TRIM4 trim4_tx VDD VSS sg13g2_buf_2
xout_trim3 TRIM3 trim3_tx VDD VSS sg13g2_buf_2
xout_trim2 TRIM2 trim2_tx VDD VSS sg13g2_buf_2
xout_trim1 TRIM1 trim1_tx VDD VSS sg13g2_buf_2
xout_trim0 TRIM0 trim0_tx VDD VSS sg13g2_buf_2
xout_pulse_en PULSE_EN pulse_en_tx VDD VSS sg13g2_buf_2
xout_cal_en CAL_EN cal_en_tx VDD VSS sg13g2_buf_2
xout_cal_done CAL_DONE cal_done_tx VDD VSS sg13g2_buf_2

.ends
