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
* long channels set the triode drive, so that the near end slews near 0.3 V/ns
* PMOS about 7 times the NMOS width (2.6 in the gates), so that the far-end common mode
* holds near mid-supply at tt against the charge that the equalizers and the detector ties
* pull off the line as they open
XMtn tp lxb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtp tp lxb vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.25 ad=0.84 as=0.84 pd=6.38 ps=6.38
XMcn cp lx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMcp cp lx vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.25 ad=0.84 as=0.84 pd=6.38 ps=6.38

* transmission gates onto the line, small to keep CON's load low
XMtgtn tp con t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtgtp tp conb t vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78
XMtgcn cp con c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMtgcp cp conb c vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78
.ends driver
