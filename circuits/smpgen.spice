* Marnow sample and equalize pulse generator, receive macro
.subckt smpgen clk smp eq vdd vss

* delay, reset while the clock is high
XMc rp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small next to the resistor
* The resistor sets the sample pulse. With low poly resistance and slow cold devices the pulse
* is shortest (1.65 ns) while the comparator is slowest (1.46 ns near its trip), so it is sized there.
XR rp x vss sky130_fd_pr__res_high_po w=0.35 l=64 $ about 60 kohm at nominal sheet resistance
XMr x clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Schmitt trigger
* Its input gates are the delay's capacitance. The long channels keep the stack current low
* while x ramps. The PMOS gates lose their channel charge as x nears vdd minus the PMOS
* threshold, so a fast corner that lowers that threshold adds charge to the ramp. This cancels
* most of the resistor's corner spread, and eq starts 1.62 ns after the falling edge at ff_hot
* and 2.17 ns at ss_cold.
XMp1 sp x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ gate charge sets the corner compensation
XMp2 s x sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XMp1
XMn1 sn x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit the current through the stack on the ramp
XMn2 s x sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XMn1
* Once s falls, sb turns on a pull-down that holds s low, so noise on the slow ramp cannot
* make it chatter. The pull-down opens again when x is reset, so it never fights the stack.
XMk1 s sb kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMk2 kn x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* buffer, y high until the delay ends
XMb1n sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMb1p sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ the rising edge of sb ends the delay
XMb2n y sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives XMe2's gate
XMb2p y sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* eq = NOR(clk, y)
XMe1 en clk vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ with XMe2, eq rises from 10 to 90 % in 0.44 ns at ss_cold; wider only loads the clock
XMe2 eq y en vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMe1
XMe3 eq clk vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ the rising clock pulls eq below half supply within 0.1 ns at ss_cold
XMe4 eq y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds eq low while the delay runs

* smp = NOR(clk, sb), buffered for six tails and twenty precharge gates
XMs1 sm clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2 smpn sb sm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3 smpn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs4 smpn sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMi1n smpi smpn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ on the sampling edge
XMi1p smpi smpn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMi2n smp smpi vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ the falling edge only starts the precharge, so it may be slow
XMi2p smp smpi vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the rising edge starts the decisions
.ends smpgen
