* Marnow calibration comparator
.subckt calcomp smp inp inn refp refn dec vdd vss

* signal pair
XM1 xa inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vt for about 0.2 V overdrive at ss_cold, 4 um2 for about 4 mV pair offset
XM2 xb inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM1

* reference pair, crossed so that dec follows (inp - inn) - (refp - refn)
XM3 xa refn s3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM1
XM4 xb refp s4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM1

* reference hold capacitors
* The reference arrives through about 1 kohm and would otherwise take the
* full kickback of its pair at every sample. The far end of the line offers
* only its last sections within the decision time, so the hold capacitors
* are sized near that, not near the whole line.
XC1 vss refp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 0.13 pF; in the whole link 0.45 pF read 30 mV more swing as the reference
XC2 vss refn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ matches XC1

* source degeneration
* At ss_cold the low-vt inputs keep only about 0.2 V of overdrive, so 300 mV
* nearly switches a plain pair and its gain follows the common mode. About
* 3.7 kohm in each source keeps the pairs linear, which cuts the error for a
* 10 mV common-mode step between signal and reference by about 2.5x.
XR1 s1 tsig vss sky130_fd_pr__res_high_po w=1 l=10 $ 10 um2 for 0.7 % matching
XR2 s2 tsig vss sky130_fd_pr__res_high_po w=1 l=10 $ matches XR1
XR3 s3 tref vss sky130_fd_pr__res_high_po w=1 l=10 $ matches XR1
XR4 s4 tref vss sky130_fd_pr__res_high_po w=1 l=10 $ matches XR1

* tails
XM5 tsig smp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small next to the degeneration
XM6 tref smp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XM5

* cross-coupled latch
XM7 oa ob xa vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ longer than minimum to keep latch offset low at the input
XM8 ob oa xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM7
XM9 oa ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same length as the NMOS pair for matching
XM10 ob oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM9

* precharge
XM11 oa smp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets the outputs well inside half a cycle
XM12 ob smp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM11
XM13 xa smp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the last decision from the inner nodes
XM14 xb smp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM13

* isolation inverters
* The latch hangs off these so that its stored state never loads oa and ob
* unevenly, which would add hysteresis.
XM15 sa oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate load on oa
XM16 sa oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges
XM17 sb ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XM15
XM18 sb ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XM16

* SR latch, NOR pair
XM19 qn sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set pull-down
XM20 qn qp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds only
XM21 qn qp pn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pull-up sized for the reset edge
XM22 pn sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM21
XM23 qp sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XM19
XM24 qp qn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ mirror of XM20
XM25 qp qn pp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XM21
XM26 pp sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of XM22

* output buffer for the ret wire
XM27 decb qp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a third of the last stage
XM28 decb qp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges
XM29 dec decb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 600 ohm, small next to the wire's 1.8 kohm
XM30 dec decb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice the NMOS for equal edges
XM31 qd qn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, loads qn like qp
XM32 qd qn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, loads qn like qp

.ends calcomp
