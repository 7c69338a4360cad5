* Marnow equalize pulse generator
.subckt eqgen clk eq vdd vss
* eq = NOR(clk, delayed clk): off as soon as the clock rises, on about 1.8 ns after it falls at tt,
* late enough that both StrongARMs have latched with 0.5 ns of skew between the macros

* delay chain, long channels and gate loads for about 0.45 ns a stage at tt
XMd1n d1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd1p d1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd1c vss d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd2c vdd d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd3n d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd3p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd3c vss d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd4n d4 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd4p d4 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NOR of clk and d4 drives the equalizer gates of four lanes directly
* wide pull-downs turn every equalizer off within tens of ps of the rising edge
XMn1 eq clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 eq d4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp1 nor1 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp2 eq clk nor1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends eqgen
