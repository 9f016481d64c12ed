* Sequencer co-simulated in Icarus, with standard-cell output buffers at the stage supply

.subckt sequencer_cosim vdd vss clk rst_n test_request precharge hold_reset hold_amplify
+ short_inputs mux_en mux_sel0 mux_sel1 test_busy

ainputs [clk rst_n test_request] [clk_d rst_n_d test_request_d] sequencer_inputs
alogic [clk_d rst_n_d test_request_d]
+ [precharge_d hold_reset_d hold_amplify_d short_d mux_en_d sel0_d sel1_d busy_d] sequencer_gates
aoutputs [precharge_d hold_reset_d hold_amplify_d short_d mux_en_d sel0_d sel1_d busy_d]
+ [precharge_a hold_reset_a hold_amplify_a short_a mux_en_a sel0_a sel1_a busy_a] sequencer_outputs

* The bridges' levels are fixed, so every line leaves through a buffer on vdd and
* follows the supply as the real gates would
xb1 precharge_a vss vss vdd vdd precharge sky130_fd_sc_hd__buf_2
xb2 hold_reset_a vss vss vdd vdd hold_reset sky130_fd_sc_hd__buf_2
xb3 hold_amplify_a vss vss vdd vdd hold_amplify sky130_fd_sc_hd__buf_2
xb4 short_a vss vss vdd vdd short_inputs sky130_fd_sc_hd__buf_2
xb5 mux_en_a vss vss vdd vdd mux_en sky130_fd_sc_hd__buf_2
xb6 sel0_a vss vss vdd vdd mux_sel0 sky130_fd_sc_hd__buf_2
xb7 sel1_a vss vss vdd vdd mux_sel1 sky130_fd_sc_hd__buf_2
xb8 busy_a vss vss vdd vdd test_busy sky130_fd_sc_hd__buf_2

* One threshold: a band between in_low and in_high reads as unknown, and the edges into and
* out of it clock the registers twice
.model sequencer_inputs adc_bridge in_low=0.3 in_high=0.3
.model sequencer_outputs dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model sequencer_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer_cosim.vvp"]

.ends sequencer_cosim
