* Marnow sample pulse generator for the receive macro's StrongARMs
.subckt smpgen clk smp vdd vss
* smp = NOR(clk, clk inverted and delayed): high from the falling edge for about 3.3 ns at tt.
* The StrongARMs then precharge while the far-end equalizers are on, so the charge that their
* floating input sources push back through the gates is absorbed there, not left on the line
* during the next drive.

* delay chain, five stages of about 0.65 ns at tt
XMd1n d1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd1p d1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd1c vss d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd2c vdd d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd3n d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd3p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd3c vss d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd4n d4 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd4p d4 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd4c vdd d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd5n d5 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd5p d5 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* NOR of clk and d5
XMn1 smpb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn2 smpb d5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMp1 nor1 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMp2 smpb clk nor1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* two inverters to drive four receivers and the comparator
XMb1n smpi smpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1p smpi smpb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2n smp smpi vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2p smp smpi vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends smpgen
