* Calibration logic, cosimulated, with transistor output buffers

.subckt calib clk rst_n dec code0 code1 code2 code3 sel pat swap done vdd vss

* input bridges
* Levels between the thresholds read as unknown, which the Verilator model
* ignores, so the band acts as hysteresis on slow edges.
ain [clk rst_n dec] [clk_d rst_n_d dec_d] calib_in
.model calib_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
+ rise_delay=50p fall_delay=50p

* logic
* The output delay stands in for a flip-flop's clock-to-q.
alogic [dec_d rst_n_d clk_d] [done_d swap_d pat_d sel_d code3_d code2_d code1_d code0_d] calib_logic
.model calib_logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=300p

* output bridges
aout [code0_d code1_d code2_d code3_d sel_d pat_d swap_d done_d]
+ [code0_a code1_a code2_a code3_a sel_a pat_a swap_a done_a] calib_out
.model calib_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p

* output buffers, buf_2 for the fan-out of four lanes and the macro's wiring
xbuf0 code0_a vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xbuf1 code1_a vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf2 code2_a vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf3 code3_a vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf4 sel_a vss vss vdd vdd sel sky130_fd_sc_hd__buf_2
xbuf5 pat_a vss vss vdd vdd pat sky130_fd_sc_hd__buf_2
xbuf6 swap_a vss vss vdd vdd swap sky130_fd_sc_hd__buf_2
xbuf7 done_a vss vss vdd vdd done sky130_fd_sc_hd__buf_2

* wire loads, about 30 um of local routing each
cw0 code0 vss 5f
cw1 code1 vss 5f
cw2 code2 vss 5f
cw3 code3 vss 5f
cw4 sel vss 5f
cw5 pat vss 5f
cw6 swap vss 5f
cw7 done vss 5f

.ends calib
