* Marnow transmit macro, at the SRAM end
.include calib.spice

.subckt txmacro clk rst_n d0 d1 d2 d3 t0 c0 t1 c1 t2 c2 t3 c3 ret swp done code0 code1 code2 code3 vmid
+ vdd vck vdr vdt vct veq vss
xcore clk d0 d1 d2 d3 sel pat code0 code1 code2 code3 t0 c0 t1 c1 t2 c2 t3 c3 ckl vmid vck vdr vdt vct veq vss txcore

* calibration logic on the core's logic clock
xcal ckl rst_n ret code0 code1 code2 code3 sel pat swap done vdd vss calib
xswp swap vss vss vdd vdd swp sky130_fd_sc_hd__buf_4
cwsel sel vss 15f
cwpat pat vss 15f
cwret ret vss 5f
.ends txmacro

* Everything but the logic. Benches that sweep the code drive this level directly. Each group
* has a supply pin of its own (clock buffers, drivers, detector, control, equalize pulse), so that
* the power bench can weigh them; the link ties them together.
.subckt txcore clk d0 d1 d2 d3 sel pat code0 code1 code2 code3 t0 c0 t1 c1 t2 c2 t3 c3 ckl vmid
+ vck vdr vdt vct veq vss

* clock tree end: two stages of kit clock buffers for the drivers, detector, control and logic
xck1 clk vss vss vck vck ck1 sky130_fd_sc_hd__clkbuf_4
xck2 ck1 vss vss vck vck ckd sky130_fd_sc_hd__clkbuf_4
xck3 ck1 vss vss vck vck ckl sky130_fd_sc_hd__clkbuf_4
cwck1 ck1 vss 5f
cwckd ckd vss 20f
cwckl ckl vss 15f

* lane drivers, all fed the pattern while calibrating
xdrv0 ckd d0 pat sel con conb t0 c0 bit0 vdr vss driver
xdrv1 ckd d1 pat sel con conb t1 c1 bit1 vdr vss driver
xdrv2 ckd d2 pat sel con conb t2 c2 bit2 vdr vss driver
xdrv3 ckd d3 pat sel con conb t3 c3 bit3 vdr vss driver

* swing detector on lane 0 and the control generator
xdet ckd eq bit0 t0 c0 code0 code1 code2 code3 out outb leg0 leg1 leg2 leg3 vdt vss detector
xctl ckd out outb con conb vct vss control
cwout out vss 3f
cwoutb outb vss 3f
cwcon con vss 15f
cwconb conb vss 15f

* near-end equalizers
xeg ckd eq veq vss eqgen
xeq0 eq t0 c0 vmid vss equalizer
xeq1 eq t1 c1 vmid vss equalizer
xeq2 eq t2 c2 vmid vss equalizer
xeq3 eq t3 c3 vmid vss equalizer
cweq eq vss 15f
cwvmid vmid vss 20f

* Lanes 1 to 3 carry a copy of the detector's schematic input network. It lacks the drawn
* detector's wiring on t0 and c0, so these lanes see less load than lane 0 and swing more after
* calibration.
xdl1 t1 c1 eq leg0 leg1 leg2 leg3 vmid vdt vss txdummy
xdl2 t2 c2 eq leg0 leg1 leg2 leg3 vmid vdt vss txdummy
xdl3 t3 c3 eq leg0 leg1 leg2 leg3 vmid vdt vss txdummy
.ends txcore

* The detector's input network on a rail pair: four coupled inputs with the same legs, the slope
* inputs, and the race gates on all of them. The inputs are tied to their own rail instead of a
* tap, and the slope inputs meet in the middle like the detector's, so the charge they swap each
* cycle stays on the line and next to no current reaches mid-supply.
.subckt txdummy t c eq leg0 leg1 leg2 leg3 vmid vdd vss
XMqbn eqb eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqbp eqb eq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xx1 t x1 t eq eqb leg0 leg1 leg2 leg3 vdd vss txd_input
Xy1 c y1 c eq eqb leg0 leg1 leg2 leg3 vdd vss txd_input
Xx2 t x2 t eq eqb leg0 leg1 leg2 leg3 vdd vss txd_input
Xy2 c y2 c eq eqb leg0 leg1 leg2 leg3 vdd vss txd_input
Xcht t ht txd_unit8
Xchc c hc txd_unit8
XRht ht hm vss sky130_fd_pr__res_high_po w=0.35 l=3
XRhc hc hm vss sky130_fd_pr__res_high_po w=0.35 l=3
XRhm hm vmid vss sky130_fd_pr__res_high_po w=0.35 l=46
XMx1 vss x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMy1 vss y1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMx2 vss x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMy2 vss y2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMht vss ht vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMhc vss hc vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends txdummy

* The detector's input network, drawn again for the copies on lanes 1 to 3: the detector itself
* is simulated from its extracted layout, which keeps none of its subcircuits.
.subckt txd_unit a b
XC a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends txd_unit
.subckt txd_unit2 a b
X1 a b txd_unit
X2 a b txd_unit
.ends txd_unit2
.subckt txd_unit4 a b
X1 a b txd_unit2
X2 a b txd_unit2
.ends txd_unit4
.subckt txd_unit8 a b
X1 a b txd_unit4
X2 a b txd_unit4
.ends txd_unit8
.subckt txd_unit16 a b
X1 a b txd_unit8
X2 a b txd_unit8
.ends txd_unit16

.subckt txd_input rail x tap eq eqb leg0 leg1 leg2 leg3 vdd vss
Xcc rail x txd_unit16
XMtie x eq tap vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtiep x eqb tap vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xl0 x p0 txd_unit
Xl1 x p1 txd_unit2
Xl2 x p2 txd_unit4
Xl3 x p3 txd_unit8
XMs0 p0 leg0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs1 p1 leg1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs2 p2 leg2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMs3 p3 leg3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends txd_input
