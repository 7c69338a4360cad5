* Marnow receive macro, at the accelerator end
.subckt rxmacro clk t0 c0 t1 c1 t2 c2 t3 c3 swp ret vrefp vrefn q0 q1 q2 q3 vmid vdd vss

* clock tree end; the StrongARMs evaluate for about 3.3 ns from the falling edge
xck1 clk vss vss vdd vdd ck1 sky130_fd_sc_hd__clkbuf_4
xck2 ck1 vss vss vdd vdd ckd sky130_fd_sc_hd__clkbuf_4
xsg ckd smp vdd vss smpgen
cwck1 ck1 vss 5f
cwckd ckd vss 15f
cwsmp smp vss 20f

* receivers
xrx0 smp t0 c0 q0 vdd vss receiver
xrx1 smp t1 c1 q1 vdd vss receiver
xrx2 smp t2 c2 q2 vdd vss receiver
xrx3 smp t3 c3 q3 vdd vss receiver
cwq0 q0 vss 5f
cwq1 q1 vss 5f
cwq2 q2 vss 5f
cwq3 q3 vss 5f

* calibration comparator on lane 0's far end against the reference, swapped for the zeros search
xsw swp vrefp vrefn refp refn vdd vss refswap
xcc smp t0 c0 refp refn ret vdd vss calcomp
cwrefp refp vss 10f
cwrefn refn vss 10f
cwswp swp vss 5f

* far-end equalizers
xeg ckd eq vdd vss eqgen
xeq0 eq t0 c0 vmid vss equalizer
xeq1 eq t1 c1 vmid vss equalizer
xeq2 eq t2 c2 vmid vss equalizer
xeq3 eq t3 c3 vmid vss equalizer
cweq eq vss 15f
cwvmid vmid vss 20f

* lanes 1 to 3 carry the comparator's input load
xcl1 t1 c1 vss rxdummy
xcl2 t2 c2 vss rxdummy
xcl3 t3 c3 vss rxdummy
.ends rxmacro

* The calibration comparator's input gates, with their sources and drains grounded.
.subckt rxdummy t c vss
XMt vss t vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMc vss c vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends rxdummy
