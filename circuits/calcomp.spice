* Marnow calibration comparator
.subckt calcomp trk smp inp inn refp refn dec vdd vss

* switch gate
XMg1 trkb trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMg2 trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS for a fast rise, which opens the PMOS switches and starts the share

* sampling switches, open from the falling edge of trk
* Inputs sit 150 mV either side of mid-supply, so at ss_cold each one needs the
* device of the other polarity. The NMOS halves open first, straight from trk.
XMs1n inp trk hp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled with the PMOS, its charge lands equally on signal and reference
XMs1p inp trkb hp vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ tripled, at ss and 105 C the 0.42 um device left the hold up to 8 % short of the line
XMs2n inn trk hn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XMs1n
XMs2p inn trkb hn vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ matches XMs1p
XMs3n refp trk hrp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XMs1n
XMs3p refp trkb hrp vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ matches XMs1p
XMs4n refn trk hrn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XMs1n
XMs4p refn trkb hrn vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ matches XMs1p

* hold capacitors
XC1 hp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ about 40 fF, twice the gates behind it so that the channel they draw at evaluation costs little overdrive
XC2 hn vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ matches XC1
XC3 hrp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ matches XC1
XC4 hrn vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3 $ matches XC1

* charge sharing
* Once the switches are open, each signal capacitor is shorted to the opposite
* reference capacitor. Each side of the StrongARM then holds the mean of one signal
* and one reference sample, (inp + refn)/2 against (inn + refp)/2, so the decision
* is a balanced one near mid-supply and the common mode of the line cancels. The
* NMOS turn on only above trkb = Vin + Vt, after the PMOS switches are off.
XMq1 hp trkb hrn vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ with the tail delay, keeps the trip within 2.5 mV for 35 mV of common mode
XMq2 hn trkb hrp vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ matches XMq1

* hold reset
* Once the latch has decided, one of oa and ob is low and shorts hp to hn and hrp to hrn, so that
* all four capacitors hold one mean and return no differential charge to the line when tracking
* starts again. After a held zero (hp - hn = 320 mV at the ones' reference) they gave the line back
* a kick worth 16 to 19 mV of the next bit's far-end swing at tt and half the load. oa and ob fall
* together to about 1.4 V at tt before they part, well above the held nodes, so no device conducts
* before the latch has decided. Each held node carries two terminals and each of oa and ob two
* gates, so that the share keeps its weights and the latch its balance.
XMr1 hp oa hn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ low vt: the held nodes sit near 0.8 V at ss_cold
XMr2 hn ob hp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XMr1
XMr3 hrp oa hrn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XMr1
XMr4 hrn ob hrp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XMr1

* inputs
XM1 xa hp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ 2.4 um2; with XM9 the trip's sigma is about 8.5 mV at the line
XM2 xb hn tail vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ matches XM1
XM3 xa hrn tail vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ matches XM1
XM4 xb hrp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ matches XM1

* tail
* The tail is held high while tracking, so the four gates are off and show equal
* capacitance while they share. A gate left in weak inversion on the high side
* weighted the share and moved the trip by about 4 mV for 35 mV of common mode.
XMtp vdd trk tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ charges only to a threshold below vdd, which keeps the pair off for less charge
XRt smp tgate vss sky130_fd_pr__res_high_po w=0.35 l=14 $ about 15 kohm on the tail gate, lets the share go on before the pair draws current
XM5 tail tgate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate for the delay resistor

* cross-coupled latch
XM9 oa ob xa vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ at 1 um its offset reached the line about as strongly as the input pair's
XM10 ob oa xb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matches XM9
XM11 oa ob vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low vt to regenerate at ss_cold, smallest because its offset hardly reaches the line
XM12 ob oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XM11

* precharge
XM13 oa smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM14 ob smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM15 xa smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM16 xb smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* isolation inverters
* The latch hangs off these so that its stored state never loads oa and ob
* unevenly, which would add hysteresis.
XM17 sa oa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM18 sa oa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sets the latch early enough for a 0.65 ns sample pulse at ff_hot
XM19 sb ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM20 sb ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches XM18

* SR latch, NOR pair
XM21 qn sa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM22 qn qp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM23 qn qp pn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM24 pn sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM25 qp sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM26 qp qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM27 qp qn pp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM28 pp sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output buffer for the ret wire
XM29 decb qp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM30 decb qp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM31 dec decb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the wire's 160 fF well inside the half cycle before the read
XM32 dec decb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS for equal edges
XM33 qd qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy, loads qn like qp
XM34 qd qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ dummy, loads qn like qp

.ends calcomp
