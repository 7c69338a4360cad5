* Marnow start-up bench: the link from power-up with its latches set one way or the other
* state = 0 or 1 sets every latch of the receivers, the comparator and its window, and the
* detector (and the drivers' data latches) to one state before the first edge; the link must
* then calibrate and carry its data. The record holds the calibration and eleven data words.
.include ../circuits/link.spice
.include fixture.spice
.include stimulus/prbs.spice

.param vmid=0.9 wire_r=1 wire_c=1 cline=1 tclk_ns=10 skew_ns=0 state=0
.param T={tclk_ns*1n} data_start=25 tstop={39.6*T}

.ic v(xlink.xrx.xrx0.qn)={state*vdd}
.ic v(xlink.xrx.xrx0.qp)={(1-state)*vdd}
.ic v(xlink.xrx.xrx1.qn)={state*vdd}
.ic v(xlink.xrx.xrx1.qp)={(1-state)*vdd}
.ic v(xlink.xrx.xrx2.qn)={state*vdd}
.ic v(xlink.xrx.xrx2.qp)={(1-state)*vdd}
.ic v(xlink.xrx.xrx3.qn)={state*vdd}
.ic v(xlink.xrx.xrx3.qp)={(1-state)*vdd}
.ic v(xlink.xrx.xcc.qn)={state*vdd}
.ic v(xlink.xrx.xcc.qp)={(1-state)*vdd}
.ic v(xlink.xrx.smc)={state*vdd}
.ic v(xlink.xrx.cwz)={(1-state)*vdd}
* the races' output nodes by their names in the detector's extracted netlist
.ic v(xlink.xtx.xcore.xdet.xr1_o)={state*vdd}
.ic v(xlink.xtx.xcore.xdet.xr2_o)={state*vdd}
.ic v(xlink.xtx.xcore.xdet.a0)={state*vdd}
.ic v(xlink.xtx.xcore.xdet.a1)={state*vdd}
.ic v(xlink.xtx.xcore.xdet.a2)={state*vdd}
.ic v(xlink.xtx.xcore.xdet.a3)={state*vdd}
.ic v(xlink.xtx.xcore.bit0)={state*vdd}
.ic v(xlink.xtx.xcore.bit1)={state*vdd}
.ic v(xlink.xtx.xcore.bit2)={state*vdd}
.ic v(xlink.xtx.xcore.bit3)={state*vdd}

.tran 50p {tstop}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata link.dat v(clk) v(rclk) v(d0) v(d1) v(d2) v(d3) v(q0) v(q1) v(q2) v(q3) v(done)
.endc
.end
