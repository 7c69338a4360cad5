* Marnow equalize bench: both equalize pulses, the sample pulse and lane 0's decay on the real bus

.param vmid=0.9 wire_r=1 wire_c=1 cline=1 tclk_ns=10 skew_ns=0
.param T={tclk_ns*1n} tstop={3.5*T+max(skew_ns,0)*1n+0.6n}
* drive window, ending at least 0.2 T before the falling edge (lane 0's far end reaches 230 to
* 780 mV over the corners and loads)
.param tcon={min(0.3*T, 0.2*T*cline)}

* supplies, one for each generator
vdd vdd 0 {vdd}
vtxeq vtxeq 0 {vdd}
vrxgen vrxgen 0 {vdd}

* mid-supply behind 100 ohm at each end
vmid vmid0 0 {vmid}
rmidt vmid0 vmidt 100
rmidr vmid0 vmidr 100
cwvmidt vmidt 0 20f
cwvmidr vmidr 0 20f

* clocks through kit buffers, receive clock skew_ns late
vck ck0 0 pulse(0 {vdd} {T/2} 100p 100p {T/2-100p} {T})
vrk rk0 0 pulse(0 {vdd} {T/2+skew_ns*1n} 100p 100p {T/2-100p} {T})
xck0 ck0 0 0 vdd vdd ck1 sky130_fd_sc_hd__buf_4
xck1 ck1 0 0 vdd vdd ckt sky130_fd_sc_hd__clkbuf_4
xrk0 rk0 0 0 vdd vdd rk1 sky130_fd_sc_hd__buf_4
xrk1 rk1 0 0 vdd vdd ckr sky130_fd_sc_hd__clkbuf_4
cwckt ckt 0 20f
cwckr ckr 0 15f

* lane 0 driver
* Data alternates and moves a quarter cycle after each rising edge. The drive opens 0.3 ns
* after the rising edge, as the control generator's would.
vdat d0 0 pulse(0 {vdd} {0.75*T} 100p 100p {T-100p} {2*T})
xdat d0 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
vcon con0 0 pulse(0 {vdd} {T/2+0.3n} 100p 100p {tcon} {T})
vconb conb0 0 pulse({vdd} 0 {T/2+0.3n} 100p 100p {tcon} {T})
xcon con0 0 0 vdd vdd con sky130_fd_sc_hd__buf_2
xconb conb0 0 0 vdd vdd conb sky130_fd_sc_hd__buf_2
xdrv ckt d 0 0 con conb t0n c0n bit0 vdd 0 driver

* bus, with ret and swp held low at their driven ends
xbus t0n c0n t1n c1n t2n c2n t3n c3n t0f c0f t1f c1f t2f c2f t3f c3f retn 0 0 swpf 0 bus

* near end
xeg ckt eqt vtxeq 0 eqgen
xeqn0 eqt t0n c0n vmidt 0 equalizer
xeqn1 eqt t1n c1n vmidt 0 equalizer
xeqn2 eqt t2n c2n vmidt 0 equalizer
xeqn3 eqt t3n c3n vmidt 0 equalizer
xdin t0n c0n eqt 0 detector_input
cweqt eqt 0 15f

* far end
xsg ckr smp eqr vrxgen 0 smpgen
xeqf0 eqr t0f c0f vmidr 0 equalizer
xeqf1 eqr t1f c1f vmidr 0 equalizer
xeqf2 eqr t2f c2f vmidr 0 equalizer
xeqf3 eqr t3f c3f vmidr 0 equalizer
cweqr eqr 0 15f
xrx0 smp t0f c0f q0 vdd 0 receiver
xrx1 smp t1f c1f q1 vdd 0 receiver
xrx2 smp t2f c2f q2 vdd 0 receiver
xrx3 smp t3f c3f q3 vdd 0 receiver
xcl smp t0f c0f vdd 0 comparator_load
cwsmp smp 0 20f
cwq0 q0 0 5f
cwq1 q1 0 5f
cwq2 q2 0 5f
cwq3 q3 0 5f
.ic v(xrx0.qn)=0 v(xrx1.qn)=0 v(xrx2.qn)=0 v(xrx3.qn)=0

* Lane 0's load from the swing detector: two couplings on each rail into the race capacitors,
* tied to the rail through four small gates on the transmit eq net while it is high.
.subckt detector_input t c eq vss
XCa t xa sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCb t xb sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCc c xc sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCd c xd sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCa1 xa vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCa2 xa vss sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.45
XCb1 xb vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCb2 xb vss sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.45
XCc1 xc vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCc2 xc vss sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.45
XCd1 xd vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCd2 xd vss sky130_fd_pr__cap_mim_m3_1 w=4.15 l=4.45
XMa xa eq t vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMb xb eq t vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMc xc eq c vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMd xd eq c vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends detector_input

* The calibration comparator's gate loads: the input of its window latch on smp, and one input
* device on each rail of lane 0.
.subckt comparator_load smp inp inn vdd vss
xw smp vss vss vss vdd vdd wy sky130_fd_sc_hd__nor2_1
XMi1 vss inp vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMi2 vss inn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends comparator_load

.csparam vhalf={vdd/2}
.csparam vsup={vdd}
.csparam vmid={vmid}
.csparam cline={cline}
.csparam tfall2={3*T-0.5n}
.csparam tfall2r={3*T+skew_ns*1n-0.5n}
.csparam trise1={2.5*T-0.5n}
.csparam trise2={3.5*T-0.5n}
.csparam trise2r={3.5*T+skew_ns*1n-0.5n}
.csparam tfrom={1.2*T}
.csparam tto={3.2*T}

.tran 20p {tstop}
.control
set num_threads=1
run
let dfar = v(t0f) - v(c0f)
let dnear = v(t0n) - v(c0n)
let afar = abs(dfar)
let cmfar = (v(t0f) + v(c0f))/2 - vmid

* edges of the cycle that ends at 3.5 T
meas tran tft when v(ckt)=$&vhalf fall=1 td=$&tfall2
meas tran tfr when v(ckr)=$&vhalf fall=1 td=$&tfall2r
meas tran teqt when v(eqt)=$&vhalf rise=1 td=$&tfall2
meas tran teqr when v(eqr)=$&vhalf rise=1 td=$&tfall2r
meas tran tsr when v(smp)=$&vhalf rise=1 td=$&tfall2r
meas tran tsf when v(smp)=$&vhalf fall=1 td=$&tfall2r
* q0 flips once receiver 0 has decided and its latch has passed the bit on
meas tran tq when v(q0)=$&vhalf cross=1 td=$&tfall2r
meas tran trt1 when v(ckt)=$&vhalf rise=1 td=$&trise1
meas tran trt2 when v(ckt)=$&vhalf rise=1 td=$&trise2
meas tran trr2 when v(ckr)=$&vhalf rise=1 td=$&trise2r
meas tran toft when v(eqt)=$&vhalf fall=1 td=$&trise2
meas tran tofr when v(eqr)=$&vhalf fall=1 td=$&trise2r
meas tran drive find dfar at=tft

* decay, from 20 to 2 mV, well after both ends are on
meas tran ta when afar=0.02 fall=1 td=$&tfall2
meas tran tb when afar=0.002 fall=1 td=$&tfall2

* what is left 50 ps before the rising edges at 2.5 T (after a one) and 3.5 T (after a zero)
let tpre1 = trt1 - 50p
let tpre2 = trt2 - 50p
meas tran rf1 find dfar at=tpre1
meas tran rn1 find dnear at=tpre1
meas tran rf2 find dfar at=tpre2
meas tran rn2 find dnear at=tpre2
meas tran cm1 find cmfar at=tpre1
meas tran cm2 find cmfar at=tpre2

* generator supplies over two whole cycles
meas tran itx avg i(vtxeq) from=$&tfrom to=$&tto
meas tran irx avg i(vrxgen) from=$&tfrom to=$&tto

let drive_mv = 1000*abs(drive)
let eq_start_tx_ns = 1e9*(teqt-tft)
let eq_start_rx_ns = 1e9*(teqr-tfr)
let smp_width_ns = 1e9*(tsf-tsr)
let rx_decide_ns = 1e9*(tq-tfr)
let eq_margin_ns = 1e9*(min(teqt, teqr)-tq)
let eq_off_ns = 1e9*max(toft-trt2, tofr-trr2)
let tau_ns = 1e9*(tb-ta)/ln(10)
let rest = vector(4)
let rest[0] = abs(rf1)
let rest[1] = abs(rn1)
let rest[2] = abs(rf2)
let rest[3] = abs(rn2)
let residual_mv = 1000*vecmax(rest)
let cm_mv = 1000*max(abs(cm1), abs(cm2))
let tx_eq_uw = -1e6*vsup*itx
let rx_gen_uw = -1e6*vsup*irx
echo "line_scale = $&cline"
echo "drive_mv = $&drive_mv"
echo "eq_start_tx_ns = $&eq_start_tx_ns"
echo "eq_start_rx_ns = $&eq_start_rx_ns"
echo "smp_width_ns = $&smp_width_ns"
echo "rx_decide_ns = $&rx_decide_ns"
echo "eq_margin_ns = $&eq_margin_ns"
echo "eq_off_ns = $&eq_off_ns"
echo "tau_ns = $&tau_ns"
echo "residual_mv = $&residual_mv"
echo "cm_mv = $&cm_mv"
echo "tx_eq_uw = $&tx_eq_uw"
echo "rx_gen_uw = $&rx_gen_uw"
.endc
.end
