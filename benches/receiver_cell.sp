* Marnow lane receiver alone: sample to q at 20 mV differential, both decisions
.param vmid=0.9 tclk_ns=10
.param split=20m rsource=300
.param T={tclk_ns*1n} edge=100p
.csparam tsecond={1.5*tclk_ns*1n}
.csparam tthird={2.5*tclk_ns*1n}
.csparam vhalf={vdd/2}

vsup vdd 0 {vdd}

* clock through a kit buffer; smp is high while the clock is low
vclk clk0 0 pulse(0 {vdd} 0 {edge} {edge} {T/2-edge} {T})
xbclk clk0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xsmp clk 0 0 vdd vdd smp sky130_fd_sc_hd__inv_4

* t above c in the first and third cycles, below in the second, moving while the clock is high
vt tsrc 0 pwl(0 {vmid+split/2} {T+0.1*T} {vmid+split/2} {T+0.1*T+edge} {vmid-split/2}
+ {2*T+0.1*T} {vmid-split/2} {2*T+0.1*T+edge} {vmid+split/2})
vc csrc 0 pwl(0 {vmid-split/2} {T+0.1*T} {vmid-split/2} {T+0.1*T+edge} {vmid+split/2}
+ {2*T+0.1*T} {vmid+split/2} {2*T+0.1*T+edge} {vmid-split/2})
rt tsrc t {rsource}
rc csrc c {rsource}
XCt t 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCc c 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

xdut smp t c q vdd 0 receiver
xff clk q 0 0 vdd vdd q_ff sky130_fd_sc_hd__dfxtp_1

.tran 5p {3*T}

.control
set num_threads=1
save v(smp) v(q)
run
meas tran smp_second when v(smp)=$&vhalf rise=1 td=$&tsecond
meas tran smp_third when v(smp)=$&vhalf rise=1 td=$&tthird
meas tran q_fall when v(q)=$&vhalf fall=1 td=$&tsecond
meas tran q_rise when v(q)=$&vhalf rise=1 td=$&tthird
let to_zero = q_fall - smp_second
let to_one = q_rise - smp_third
if to_zero le 0 or to_one le 0 or q_fall gt smp_third
  echo "error: q did not follow the inputs"
  quit 1
end
let worst = 1e9*(to_zero gt to_one ? to_zero : to_one)
echo "smp_to_q_ns = $&worst"
.endc

.end
