* Marnow receive macro, at the accelerator end. The clock buffers, the sample and equalize pulse
* generator, the receivers and the comparator with its reference swap have supply pins of their
* own, so that the power bench can weigh them; the link ties them together.
.subckt rxmacro clk t0 c0 t1 c1 t2 c2 t3 c3 swp ret vrefp vrefn q0 q1 q2 q3 vmid
+ vck vsp vrx vcm vss

* clock tree end, and one delay that ends the sample pulse and starts the far-end equalize pulse
xck1 clk vss vss vck vck ck1 sky130_fd_sc_hd__clkbuf_4
xck2 ck1 vss vss vck vck ckd sky130_fd_sc_hd__clkbuf_4
xsg ckd smp eq vsp vss smpgen
cwck1 ck1 vss 5f
cwckd ckd vss 15f
cwsmp smp vss 20f

* receivers
xrx0 smp t0 c0 q0 vrx vss receiver
xrx1 smp t1 c1 q1 vrx vss receiver
xrx2 smp t2 c2 q2 vrx vss receiver
xrx3 smp t3 c3 q3 vrx vss receiver
cwq0 q0 vss 5f
cwq1 q1 vss 5f
cwq2 q2 vss 5f
cwq3 q3 vss 5f

* calibration comparator on lane 0's far end against the reference, swapped for the zeros search
xsw swp vrefp vrefn refp refn vcm vss refswap
xcc ckd smc t0 c0 refp refn ret vcm vss calcomp

* The comparator's decision window, a NOR latch set by the sample pulse and cleared by the rising
* clock. The comparator holds the line on its capacitors from the falling edge, so unlike the
* receivers it needs nothing of the line once the far-end equalize starts, and it may decide over
* the rest of the low half. Drawn and extracted, it decides in up to 2.2 ns at ss_cold, past the
* end of the 1.95 ns sample pulse.
xcw1 ckd cwz vss vss vcm vcm smc sky130_fd_sc_hd__nor2_1
xcw2 smp smc vss vss vcm vcm cwz sky130_fd_sc_hd__nor2_1
cwsmc smc vss 5f
cwrefp refp vss 10f
cwrefn refn vss 10f
cwswp swp vss 5f

* far-end equalizers
xeq0 eq t0 c0 vmid vss equalizer
xeq1 eq t1 c1 vmid vss equalizer
xeq2 eq t2 c2 vmid vss equalizer
xeq3 eq t3 c3 vmid vss equalizer
cweq eq vss 15f
cwvmid vmid vss 20f

* Lanes 1 to 3 carry an estimate of the comparator's input load, not the drawn comparator's
* extracted wiring.
xcl1 t1 c1 vss rxdummy
xcl2 t2 c2 vss rxdummy
xcl3 t3 c3 vss rxdummy
.ends rxmacro

* The calibration comparator's input while it tracks: an open NMOS switch and a hold capacitor.
* The MIM stands in for the comparator's hold capacitor, switches and input gates, and for about
* 29 fF of wiring on its inputs and hold nodes in the drawn cell, the two cross couplings
* between the rails counted twice.
.subckt rxdummy t c vss
XMt t vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc c vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCt t vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCc c vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
.ends rxdummy
