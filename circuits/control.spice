* Marnow control generator, CON = CLK.OUT.OUTB
.subckt control clk out outb con conb vdd vss
* NAND3 gives conb directly and an inverter gives con; both edges drive eight transmission gates
* out or outb falling pulls conb up through one PMOS, the fast path that cuts the drive
XMn1 conb clk n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMn2 n1 out n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMn3 n2 outb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMp1 conb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMp2 conb out vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMp3 conb outb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMin con conb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMip con conb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
.ends control
