* Marnow transmit macro, at the SRAM end
.include calib.spice

.subckt txmacro clk rst_n d0 d1 d2 d3 t0 c0 t1 c1 t2 c2 t3 c3 ret swp done code0 code1 code2 code3 vmid vdd vss
xcore clk d0 d1 d2 d3 sel pat code0 code1 code2 code3 t0 c0 t1 c1 t2 c2 t3 c3 ckl vmid vdd vss txcore

* calibration logic on the core's logic clock
xcal ckl rst_n ret code0 code1 code2 code3 sel pat swap done vdd vss calib
xswp swap vss vss vdd vdd swp sky130_fd_sc_hd__buf_4
cwsel sel vss 15f
cwpat pat vss 15f
cwret ret vss 5f
.ends txmacro

* Everything but the logic. Benches that sweep the code drive this level directly.
.subckt txcore clk d0 d1 d2 d3 sel pat code0 code1 code2 code3 t0 c0 t1 c1 t2 c2 t3 c3 ckl vmid vdd vss

* clock tree end: two stages of kit clock buffers for the drivers, detector, control and logic
xck1 clk vss vss vdd vdd ck1 sky130_fd_sc_hd__clkbuf_4
xck2 ck1 vss vss vdd vdd ckd sky130_fd_sc_hd__clkbuf_4
xck3 ck1 vss vss vdd vdd ckl sky130_fd_sc_hd__clkbuf_4
xck4 ckl vss vss vdd vdd ckbl sky130_fd_sc_hd__inv_2
cwck1 ck1 vss 5f
cwckd ckd vss 20f
cwckl ckl vss 15f

* lane drivers, all fed the pattern while calibrating
xdrv0 ckd d0 pat sel con conb t0 c0 vdd vss driver
xdrv1 ckd d1 pat sel con conb t1 c1 vdd vss driver
xdrv2 ckd d2 pat sel con conb t2 c2 vdd vss driver
xdrv3 ckd d3 pat sel con conb t3 c3 vdd vss driver

* swing detector on lane 0 and the control generator
xdet ckd t0 c0 code0 code1 code2 code3 out outb vdd vss detector
xctl ckd out outb con conb vdd vss control
cwout out vss 3f
cwoutb outb vss 3f
cwcon con vss 15f
cwconb conb vss 15f

* near-end equalizers
xeg ckd eq vdd vss eqgen
xeq0 eq t0 c0 vmid vss equalizer
xeq1 eq t1 c1 vmid vss equalizer
xeq2 eq t2 c2 vmid vss equalizer
xeq3 eq t3 c3 vmid vss equalizer
cweq eq vss 15f
cwvmid vmid vss 20f

* lanes 1 to 3 carry the detector's input load, so that every lane swings like lane 0
xdl1 t1 c1 ckbl vss txdummy
xdl2 t2 c2 ckbl vss txdummy
xdl3 t3 c3 ckbl vss txdummy
.ends txcore

* The detector's input network: on each rail two 15.5 x 15.5 um couplings, each into a node with
* the race's capacitors to ground, tied to the rail while the clock is low.
.subckt txdummy t c clkb vss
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
XMa xa clkb t vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMb xb clkb t vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMc xc clkb c vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMd xd clkb c vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends txdummy
