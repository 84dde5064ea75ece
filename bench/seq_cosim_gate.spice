* bm_seq from its routed netlist in ngspice through d_cosim and Icarus, buffered as in seq_cosim.spice

* signoff drops these copies and supplies the kit's own cell netlists in their place
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt bm_seq_gate_cosim vdd vss clk por_ok ref_ok cmp cal_en dac4 dac3 dac2 dac1 dac0 cal_done

* input buffers
xin_clk clk vss vss vdd vdd clk_b sky130_fd_sc_hd__buf_2
xin_por por_ok vss vss vdd vdd por_ok_b sky130_fd_sc_hd__buf_2
xin_ref ref_ok vss vss vdd vdd ref_ok_b sky130_fd_sc_hd__buf_2
xin_cmp cmp vss vss vdd vdd cmp_b sky130_fd_sc_hd__buf_2

ain [clk_b por_ok_b ref_ok_b cmp_b] [clk_d por_ok_d ref_ok_d cmp_d] bm_seq_gate_in
.model bm_seq_gate_in adc_bridge in_low=0.45 in_high=0.45

* sequencer
* d_cosim takes the ports in the order of the routed module (clk cmp por_ok ref_ok, then
* cal_done cal_en dac), which is not the order of the RTL. The 100 ns delay is the RTL harness's.
aseq [clk_d cmp_d por_ok_d ref_ok_d] [cal_done_d cal_en_d dac4_d dac3_d dac2_d dac1_d dac0_d] bm_seq_gate
.model bm_seq_gate d_cosim simulation="ivlng" sim_args=["$ROOT/build/gate/bm_seq.vvp"] delay=100n

aout [cal_en_d dac4_d dac3_d dac2_d dac1_d dac0_d cal_done_d] [cal_en_a dac4_a dac3_a dac2_a dac1_a dac0_a cal_done_a] bm_seq_gate_out
.model bm_seq_gate_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* output buffers
xout_cal_en cal_en_a vss vss vdd vdd cal_en sky130_fd_sc_hd__buf_2
xout_dac4 dac4_a vss vss vdd vdd dac4 sky130_fd_sc_hd__buf_2
xout_dac3 dac3_a vss vss vdd vdd dac3 sky130_fd_sc_hd__buf_2
xout_dac2 dac2_a vss vss vdd vdd dac2 sky130_fd_sc_hd__buf_2
xout_dac1 dac1_a vss vss vdd vdd dac1 sky130_fd_sc_hd__buf_2
xout_dac0 dac0_a vss vss vdd vdd dac0 sky130_fd_sc_hd__buf_2
xout_cal_done cal_done_a vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2

.ends
