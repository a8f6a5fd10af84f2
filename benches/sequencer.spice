* Sequencer in ngspice: Icarus co-simulation and the kit's gate drivers

.subckt sequencer_drive CLK RST_N ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15
+ ROW_B0 ROW_B1 ROW_B2 ROW_B3 ROW_B4 ROW_B5 ROW_B6 ROW_B7 ROW_B8 ROW_B9 ROW_B10 ROW_B11 ROW_B12 ROW_B13 ROW_B14 ROW_B15
+ RESET_B CLAMP ISO DISCH SAMPLE FRAME VDDD VSS

* Clock and reset in
* A single threshold keeps the bridge from ever passing an unknown, since Verilog counts a 0-x-1 clock edge as
* two rising edges.
Ain [%vd(CLK VSS) %vd(RST_N VSS)] [clk_d rst_n_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* Logic
* The bridge to Icarus sends a vector port most significant bit first, so row15 leads.
Aseq [clk_d rst_n_d] [row15_q row14_q row13_q row12_q row11_q row10_q row9_q row8_q row7_q row6_q row5_q row4_q row3_q row2_q row1_q row0_q reset_q clamp_q iso_q discharge_q sample_q frame_q] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=300p

* The co-simulation first runs at the first time step, so all its outputs read 0 at the
* operating point. rst_n therefore also forces the reset levels here, as the flops' asynchronous
* set would, which keeps RESET, CLAMP and SAMPLE asserted through the operating point.
Aforce_reset [reset_q ~rst_n_d] reset_d reset_force
Aforce_clamp [clamp_q ~rst_n_d] clamp_d reset_force
Aforce_sample [sample_q ~rst_n_d] sample_d reset_force
.model reset_force d_or rise_delay=50p fall_delay=50p

* Levels out
Aout [row0_q row1_q row2_q row3_q row4_q row5_q row6_q row7_q
+ row8_q row9_q row10_q row11_q row12_q row13_q row14_q row15_q
+ reset_d clamp_d iso_q discharge_q sample_d frame_q]
+ [%vd(row0_a VSS) %vd(row1_a VSS) %vd(row2_a VSS) %vd(row3_a VSS) %vd(row4_a VSS) %vd(row5_a VSS)
+ %vd(row6_a VSS) %vd(row7_a VSS) %vd(row8_a VSS) %vd(row9_a VSS) %vd(row10_a VSS) %vd(row11_a VSS)
+ %vd(row12_a VSS) %vd(row13_a VSS) %vd(row14_a VSS) %vd(row15_a VSS) %vd(reset_a VSS) %vd(clamp_a VSS)
+ %vd(iso_a VSS) %vd(discharge_a VSS) %vd(sample_a VSS) %vd(frame_a VSS)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

* Gate drivers
* Each output drives one gate line of the column (a row pair or one block switch), so the kit's
* size-2 buffer and inverter are enough.
Xrow0 row0_a VSS VSS VDDD VDDD ROW0 sky130_fd_sc_hd__buf_2
Xrow_b0 row0_a VSS VSS VDDD VDDD ROW_B0 sky130_fd_sc_hd__inv_2
Xrow1 row1_a VSS VSS VDDD VDDD ROW1 sky130_fd_sc_hd__buf_2
Xrow_b1 row1_a VSS VSS VDDD VDDD ROW_B1 sky130_fd_sc_hd__inv_2
Xrow2 row2_a VSS VSS VDDD VDDD ROW2 sky130_fd_sc_hd__buf_2
Xrow_b2 row2_a VSS VSS VDDD VDDD ROW_B2 sky130_fd_sc_hd__inv_2
Xrow3 row3_a VSS VSS VDDD VDDD ROW3 sky130_fd_sc_hd__buf_2
Xrow_b3 row3_a VSS VSS VDDD VDDD ROW_B3 sky130_fd_sc_hd__inv_2
Xrow4 row4_a VSS VSS VDDD VDDD ROW4 sky130_fd_sc_hd__buf_2
Xrow_b4 row4_a VSS VSS VDDD VDDD ROW_B4 sky130_fd_sc_hd__inv_2
Xrow5 row5_a VSS VSS VDDD VDDD ROW5 sky130_fd_sc_hd__buf_2
Xrow_b5 row5_a VSS VSS VDDD VDDD ROW_B5 sky130_fd_sc_hd__inv_2
Xrow6 row6_a VSS VSS VDDD VDDD ROW6 sky130_fd_sc_hd__buf_2
Xrow_b6 row6_a VSS VSS VDDD VDDD ROW_B6 sky130_fd_sc_hd__inv_2
Xrow7 row7_a VSS VSS VDDD VDDD ROW7 sky130_fd_sc_hd__buf_2
Xrow_b7 row7_a VSS VSS VDDD VDDD ROW_B7 sky130_fd_sc_hd__inv_2
Xrow8 row8_a VSS VSS VDDD VDDD ROW8 sky130_fd_sc_hd__buf_2
Xrow_b8 row8_a VSS VSS VDDD VDDD ROW_B8 sky130_fd_sc_hd__inv_2
Xrow9 row9_a VSS VSS VDDD VDDD ROW9 sky130_fd_sc_hd__buf_2
Xrow_b9 row9_a VSS VSS VDDD VDDD ROW_B9 sky130_fd_sc_hd__inv_2
Xrow10 row10_a VSS VSS VDDD VDDD ROW10 sky130_fd_sc_hd__buf_2
Xrow_b10 row10_a VSS VSS VDDD VDDD ROW_B10 sky130_fd_sc_hd__inv_2
Xrow11 row11_a VSS VSS VDDD VDDD ROW11 sky130_fd_sc_hd__buf_2
Xrow_b11 row11_a VSS VSS VDDD VDDD ROW_B11 sky130_fd_sc_hd__inv_2
Xrow12 row12_a VSS VSS VDDD VDDD ROW12 sky130_fd_sc_hd__buf_2
Xrow_b12 row12_a VSS VSS VDDD VDDD ROW_B12 sky130_fd_sc_hd__inv_2
Xrow13 row13_a VSS VSS VDDD VDDD ROW13 sky130_fd_sc_hd__buf_2
Xrow_b13 row13_a VSS VSS VDDD VDDD ROW_B13 sky130_fd_sc_hd__inv_2
Xrow14 row14_a VSS VSS VDDD VDDD ROW14 sky130_fd_sc_hd__buf_2
Xrow_b14 row14_a VSS VSS VDDD VDDD ROW_B14 sky130_fd_sc_hd__inv_2
Xrow15 row15_a VSS VSS VDDD VDDD ROW15 sky130_fd_sc_hd__buf_2
Xrow_b15 row15_a VSS VSS VDDD VDDD ROW_B15 sky130_fd_sc_hd__inv_2
Xreset_b reset_a VSS VSS VDDD VDDD RESET_B sky130_fd_sc_hd__inv_2
Xclamp clamp_a VSS VSS VDDD VDDD CLAMP sky130_fd_sc_hd__buf_2
Xiso iso_a VSS VSS VDDD VDDD ISO sky130_fd_sc_hd__buf_2
Xdisch discharge_a VSS VSS VDDD VDDD DISCH sky130_fd_sc_hd__buf_2
Xsample sample_a VSS VSS VDDD VDDD SAMPLE sky130_fd_sc_hd__buf_2
Xframe frame_a VSS VSS VDDD VDDD FRAME sky130_fd_sc_hd__buf_2
.ends
