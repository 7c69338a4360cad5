* Marnow bench fixture: supplies, clocks, reset, data buffers, the link and its flip-flop loads
* The deck sets T and skew_ns and drives dsrc0 to dsrc3. The bench's own cells run from vddb.
* With power_up = 1 the supply, the mid-supply and the reference ramp from zero in 20 ns, as at a
* chip's power-up, and rst_n is released 2 us after the supply has reached its level, as the
* interface table asks; the clocks run from time zero either way.
.param power_up=0 ramp={20n} release={power_up > 0.5 ? ramp+2u : T}
.param level0={1-power_up}

vdd vdd 0 pwl(0 {level0*vdd} {ramp} {vdd})
vddb vddb 0 pwl(0 {level0*vdd} {ramp} {vdd})

* mid-supply from vdd/2 behind 100 ohm at each macro, reference behind 1 kohm
vmid vmid0 0 pwl(0 {level0*vmid} {ramp} {vmid})
rmidt vmid0 vmidt 100
rmidr vmid0 vmidr 100
vrefp refp0 0 pwl(0 {level0*(vmid+0.15)} {ramp} {vmid+0.15})
vrefn refn0 0 pwl(0 {level0*(vmid-0.15)} {ramp} {vmid-0.15})
rrefp refp0 vrefp 1k
rrefn refn0 vrefn 1k

* clocks through kit buffers, receive clock skew_ns late
vck ck0 0 pulse(0 {vdd} {T/2} 100p 100p {T/2-100p} {T})
vrk rk0 0 pulse(0 {vdd} {T/2+skew_ns*1n} 100p 100p {T/2-100p} {T})
xck0 ck0 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
xrk0 rk0 0 0 vddb vddb rclk sky130_fd_sc_hd__buf_4

* reset released before the rising edge of cycle 1, or 2 us after the supply
vrst rst0 0 pwl(0 0 {release} 0 {release+100p} {vdd})
xrst rst0 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_2

* data into the transmit macro
xd0 dsrc0 0 0 vddb vddb d0 sky130_fd_sc_hd__buf_2
xd1 dsrc1 0 0 vddb vddb d1 sky130_fd_sc_hd__buf_2
xd2 dsrc2 0 0 vddb vddb d2 sky130_fd_sc_hd__buf_2
xd3 dsrc3 0 0 vddb vddb d3 sky130_fd_sc_hd__buf_2

xlink clk rclk rst_n d0 d1 d2 d3 q0 q1 q2 q3 vrefp vrefn vmidt vmidr done code0 code1 code2 code3 vdd 0 link

* each output loaded with a flip-flop
xf0 rclk q0 0 0 vddb vddb f0 sky130_fd_sc_hd__dfxtp_1
xf1 rclk q1 0 0 vddb vddb f1 sky130_fd_sc_hd__dfxtp_1
xf2 rclk q2 0 0 vddb vddb f2 sky130_fd_sc_hd__dfxtp_1
xf3 rclk q3 0 0 vddb vddb f3 sky130_fd_sc_hd__dfxtp_1
