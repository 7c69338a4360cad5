* Marnow link bench: calibration, then a 64-word PRBS on all four lanes
.include ../circuits/link.spice
.include fixture.spice
.include stimulus/prbs.spice

.param vmid=0.9 wire_r=1 wire_c=1 cline=1 tclk_ns=10 skew_ns=0
.param T={tclk_ns*1n} data_start=25 tstop={93*T}
.csparam vhalf={vdd/2}
.csparam tcode={tstop-T}

.tran 50p {tstop}
.control
set num_threads=1
run
meas tran tdone when v(done)=$&vhalf rise=1
let code = (v(code0) gt vhalf) + 2*(v(code1) gt vhalf) + 4*(v(code2) gt vhalf) + 8*(v(code3) gt vhalf)
meas tran cal_code find code at=$&tcode
set wr_singlescale
set wr_vecnames
wrdata link.dat v(clk) v(rclk) v(d0) v(d1) v(d2) v(d3) v(q0) v(q1) v(q2) v(q3) v(done)
.endc
.end
