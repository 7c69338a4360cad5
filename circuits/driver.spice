* Marnow lane driver
.subckt driver clk d pat sel con conb t c lx vdd vss

* clock and select phases
XMclkn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMclkp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMseln selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMselp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* data and pattern mux
XMmdn d selb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMmdp d sel m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMmpn pat sel m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMmpp pat selb m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* latch, transparent while the clock is low
XMlin m clkb lx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlip m clk lx vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMl1n lxb lx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMl1p lxb lx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* feedback inverter, weak so that the input gate wins while transparent
XMl2n lf lxb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMl2p lf lxb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlfn lf clk lx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlfp lf clkb lx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* rail inverters: t follows the data, c its complement
* each drawn as four devices of a quarter width
* PMOS about 7 times the NMOS width here and 2.6 times in the gates. The far-end common mode then
* sits a few tens of mV below mid-supply, which the comparator's shared hold capacitors cancel;
* wider gate PMOS that centred it moved the calibration two codes off the sweep at tt.
XMtn tp lxb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMtp tp lxb vdd vdd sky130_fd_pr__pfet_01v8 w=11.6 l=0.25 ad=3.36 as=3.36 pd=23.78 ps=23.78
XMcn cp lx vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMcp cp lx vdd vdd sky130_fd_pr__pfet_01v8 w=11.6 l=0.25 ad=3.36 as=3.36 pd=23.78 ps=23.78

* The series poly resistors take about 40 % of each rail's drive resistance at tt. Poly moves
* less over the corners than the triode devices, so the drive at ff_hot is 2.0 times that at slow
* transistors, 1.62 V and 105 C, against 2.3 times for the devices alone (DC, line 150 mV off
* mid-supply). The slow end then reaches code 0's trip well before the falling edge, while the
* fast end gains only a tenth.
XRt tp tq vss sky130_fd_pr__res_high_po w=0.35 l=2
XRc cp cq vss sky130_fd_pr__res_high_po w=0.35 l=2

* transmission gates onto the line, kept small for CON's load
XMtgtn tq con t vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
XMtgtp tq conb t vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 ad=0.479 as=0.479 pd=3.88 ps=3.88
XMtgcn cq con c vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
XMtgcp cq conb c vdd sky130_fd_pr__pfet_01v8 w=1.65 l=0.15 ad=0.479 as=0.479 pd=3.88 ps=3.88
.ends driver
