* Marnow control generator alone: CON falling after OUT or OUTB falls
.param vmid=0.9
.param edge=100p
.csparam vhalf={vdd/2}

vsup vdd 0 {vdd}
vmidsrc mid 0 {vmid}

* clock high from 1 ns to 6 ns; out falls at 2 ns, outb at 4 ns, each back up a nanosecond later
vclk clk0 0 pwl(0 0 1n 0 {1n+edge} {vdd} 6n {vdd} {6n+edge} 0)
vout out0 0 pwl(0 {vdd} 2n {vdd} {2n+edge} 0 3n 0 {3n+edge} {vdd})
voutb outb0 0 pwl(0 {vdd} 4n {vdd} {4n+edge} 0 5n 0 {5n+edge} {vdd})
xbclk clk0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xbout out0 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
xboutb outb0 0 0 vdd vdd outb sky130_fd_sc_hd__buf_2

xdut clk out outb con conb vdd 0 control

* load: the eight transmission gates of four drivers, channels at mid-supply, and 15 fF of wire on each net
XMloadn mid con mid 0 sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3
XMloadp mid conb mid vdd sky130_fd_pr__pfet_01v8 w=8.8 l=0.15 ad=2.55 as=2.55 pd=18.2 ps=18.2
XCcon con 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCconb conb 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

.tran 2p 7n

.control
set num_threads=1
save v(out) v(outb) v(con)
run
meas tran out_fall when v(out)=$&vhalf fall=1
meas tran outb_fall when v(outb)=$&vhalf fall=1
meas tran con_after_out when v(con)=$&vhalf fall=1
meas tran con_after_outb when v(con)=$&vhalf fall=2
let delay_out = con_after_out - out_fall
let delay_outb = con_after_outb - outb_fall
if delay_out le 0 or delay_outb le 0
  echo "error: CON did not fall after OUT and OUTB"
  quit 1
end
let worst = 1e9*(delay_out gt delay_outb ? delay_out : delay_outb)
echo "con_fall_ns = $&worst"
.endc

.end
