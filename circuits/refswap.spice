* Marnow reference swap for the zero-polarity search
.subckt refswap swap refp refn outp outn vdd vss

* swap buffer
* swap arrives with slow edges over 2 mm of met2, so it sees one small gate
* and the gate drivers are local.
XM1 swapi swap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light load on the swp wire
XM2 swapi swap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the NMOS
XM11 swapt swapi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 90 fF of gates
XM12 swapt swapi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the NMOS
XM13 swapb swapt vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM11
XM14 swapb swapt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XM12

* straight gates, on while swap is low
* Near mid-supply at ss_cold both halves of each gate are close to threshold
* (the NMOS with body effect, the PMOS with its well at vdd), so the gates are
* low-threshold and wide.
XM3 refp swapb outp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ with XM4 at most 1.6 kohm at ss_cold, so the hold capacitor settles in about 1 ns
XM4 refp swapt outp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ shortest low-vt PMOS, twice the NMOS width
XM5 refn swapb outn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XM3
XM6 refn swapt outn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as XM4

* crossed gates, on while swap is high
XM7 refp swapt outn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XM3
XM8 refp swapb outn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as XM4
XM9 refn swapt outp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XM3
XM10 refn swapb outp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same as XM4

.ends refswap
