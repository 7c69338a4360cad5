* Marnow swing detector alone: the ones race's trip on a slow near-end ramp at code 8
.param code=8 edge=100p
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)}
.param c2={floor(code/4)-2*floor(code/8)} c3={floor(code/8)}
.param start={0.15*vdd/1.8} slew=0.03
.csparam vhalf={vdd/2}
.csparam supply={vdd}

vsup vdd 0 {vdd}

* clock rises at 2 ns as eq falls; bit one and the code through kit buffers
vclk clk0 0 pwl(0 0 2n 0 {2n+edge} {vdd})
veq eq0 0 pwl(0 {vdd} 2n {vdd} {2n+edge} 0)
xbclk clk0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xbeq eq0 0 0 vdd vdd eq sky130_fd_sc_hd__buf_4
xbbit vdd 0 0 vdd vdd bit sky130_fd_sc_hd__buf_2
vk0 k0s 0 {c0*vdd}
vk1 k1s 0 {c1*vdd}
vk2 k2s 0 {c2*vdd}
vk3 k3s 0 {c3*vdd}
xbk0 k0s 0 0 vdd vdd k0 sky130_fd_sc_hd__buf_2
xbk1 k1s 0 0 vdd vdd k1 sky130_fd_sc_hd__buf_2
xbk2 k2s 0 0 vdd vdd k2 sky130_fd_sc_hd__buf_2
xbk3 k3s 0 0 vdd vdd k3 sky130_fd_sc_hd__buf_2

* near end through the line's 300 ohm: a step to 150 mV (scaled with the supply), below any trip,
* then 30 mV/ns; a faster ramp adds more of the race's own delay to the reading
vt ts 0 pwl(0 {vmid} 2.1n {vmid} 3.1n {vmid+start/2} 13.1n {vmid+(start+slew*10)/2})
vc cs 0 pwl(0 {vmid} 2.1n {vmid} 3.1n {vmid-start/2} 13.1n {vmid-(start+slew*10)/2})
rt ts t 300
rc cs c 300
XCt t 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XCc c 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

xdet clk eq bit t c k0 k1 k2 k3 out outb leg0 leg1 leg2 leg3 vdd 0 detector

* load: the control generator, with its transmission gates' and wire's share on CON and CONB
xctl clk out outb con conb vdd 0 control
XCcon con 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCconb conb 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

.tran 20p 13.1n

.control
set num_threads=1
save v(t) v(c) v(out)
run
let d = v(t) - v(c)
let ttrip = 0
meas tran ttrip when v(out)=$&vhalf fall=1
if ttrip le 3.1n
  echo "error: the ones race did not trip on the ramp"
  quit 1
end
meas tran trip find d at=ttrip
let one = 1000*trip
* The taps, and with them the trip, follow the supply; scaled to 1.8 V, one window serves all corners.
let scaled = one*1.8/supply
echo "trip_one_mv = $&one"
echo "trip_scaled_mv = $&scaled"
.endc

.end
