* Marnow trim bench: a 16-code sweep on both polarities beside a calibrating link
* With power_up = 1 (see fixture.spice) both links power up from zero with their clocks running,
* the calibrating link is released from reset 2 us after the supply, and the sweep starts then too.
* With sweep_delay = N (even) the sweep's codes start N cycles later, while its pattern alternates
* from the release, so that the sweep reads the codes on settled detector taps.
.include ../circuits/link.spice

.param vmid=0.9 wire_r=1 wire_c=1 cline=1 tclk_ns=10 skew_ns=0 sweep_delay=0
.param T={tclk_ns*1n}
.include fixture.spice
.param shift={release-T} kshift={shift+sweep_delay*T} tstop={34.2*T+kshift}

* the calibrating link holds its data low; the logic selects the pattern anyway
vdat0 dsrc0 0 0
vdat1 dsrc1 0 0
vdat2 dsrc2 0 0
vdat3 dsrc3 0 0

* Sweep copy: the same transmit core, bus and receive macro, with the code and pattern driven
* from the bench. Code k holds for cycles 2k+2 (ones) and 2k+3 (zeros) after the release and
* sweep_delay cycles more. Each input moves a quarter cycle after a rising edge and passes the
* core's latches at the next falling edge, so it reaches the same cycle as the logic's outputs,
* which move just after that falling edge.
vspat spat0 0 pulse(0 {vdd} {1.75*T+shift} 100p 100p {T-100p} {2*T})
vsk0 sk00 0 pulse(0 {vdd} {3.75*T+kshift} 100p 100p {2*T-100p} {4*T})
vsk1 sk10 0 pulse(0 {vdd} {5.75*T+kshift} 100p 100p {4*T-100p} {8*T})
vsk2 sk20 0 pulse(0 {vdd} {9.75*T+kshift} 100p 100p {8*T-100p} {16*T})
vsk3 sk30 0 pulse(0 {vdd} {17.75*T+kshift} 100p 100p {16*T-100p} {32*T})
xspat spat0 0 0 vddb vddb spat sky130_fd_sc_hd__buf_2
xsk0 sk00 0 0 vddb vddb sk0 sky130_fd_sc_hd__buf_2
xsk1 sk10 0 0 vddb vddb sk1 sky130_fd_sc_hd__buf_2
xsk2 sk20 0 0 vddb vddb sk2 sky130_fd_sc_hd__buf_2
xsk3 sk30 0 0 vddb vddb sk3 sky130_fd_sc_hd__buf_2
xstx clk 0 0 0 0 vddb spat sk0 sk1 sk2 sk3 st0n sc0n st1n sc1n st2n sc2n st3n sc3n sckl vmidt vdd vdd vdd vdd vdd 0 txcore
xsbus st0n sc0n st1n sc1n st2n sc2n st3n sc3n st sc st1f sc1f st2f sc2f st3f sc3f sretn sretf 0 sswpf 0 bus
xsrx rclk st sc st1f sc1f st2f sc2f st3f sc3f 0 sretf vrefp vrefn sq0 sq1 sq2 sq3 vmidr vdd vdd vdd vdd 0 rxmacro
csret sretn 0 5f

.csparam vhalf={vdd/2}
.csparam cline={cline}

.tran 50p {tstop}
.control
set num_threads=1
* only what the measurements read, so that the power-up record stays small
save v(clk) v(rclk) v(st) v(sc) v(sk0) v(sk1) v(sk2) v(sk3) v(spat) v(code0) v(code1) v(code2) v(code3) v(done) v(rst_n)
run
meas tran tdone when v(done)=$&vhalf rise=1
echo "line_scale = $&cline"
set wr_singlescale
set wr_vecnames
wrdata trim.dat v(clk) v(rclk) v(st) v(sc) v(sk0) v(sk1) v(sk2) v(sk3) v(spat) v(code0) v(code1) v(code2) v(code3) v(done) v(rst_n)
.endc
.end
