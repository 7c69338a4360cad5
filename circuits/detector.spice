* Marnow swing detector: two threshold races on the near end of lane 0
.subckt detector clk t c code0 code1 code2 code3 out outb vdd vss
* While the clock is low every race input (x1 y1 x2 y2) is tied to its rail. At the rising
* edge the ties open and binary-weighted MOS capacitors kick the inputs down by a charge that
* sets a threshold on t-c (ones race) and c-t (zeros race). The base kick raises the threshold
* and the code legs, kicked on the other side, lower it, so the swing falls as the code rises.

* clock phases: ties open on clkb, kicks and race enable follow on clkd, and rdyb lets
* the races and the outputs go some 0.1 ns later, once the kicks have settled
XMc1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMc1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMc2n clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc2p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMenn enb clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMenp enb clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* race tails: on = NAND(clkd, h1, h2), so both races stop drawing current once either trips
XMe1 on clkd e1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMe2 e1 h1 e2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMe3 e2 h2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMe4 on clkd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMe5 on h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMe6 on h2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMr1n r1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMr1p r1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMr2n rdyb r1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMr2p rdyb r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.3 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMr3n rdy rdyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMr3p rdy rdyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* base plates: pbu rises with clkd and pb falls one fast stage later; both drive two 37 fF
XMpun pbu clkb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpup pbu clkb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMpbn pb clkd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpbp pb clkd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* code plates: pk = code AND NOT clkd falls and its complement pu rises at the edge,
* so a code that moves after the rising edge kicks nothing
XMk0i kb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMk0j kb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMk0a pk0 kb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk0b pk0 clkd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk0c k0m kb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk0d pk0 clkd k0m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk0e pu0 pk0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk0f pu0 pk0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk1i kb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMk1j kb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMk1a pk1 kb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk1b pk1 clkd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk1c k1m kb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk1d pk1 clkd k1m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk1e pu1 pk1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk1f pu1 pk1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk2i kb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMk2j kb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMk2a pk2 kb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk2b pk2 clkd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk2c k2m kb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk2d pk2 clkd k2m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk2e pu2 pk2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk2f pu2 pk2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk3i kb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMk3j kb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMk3a pk3 kb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk3b pk3 clkd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk3c k3m kb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk3d pk3 clkd k3m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk3e pu3 pk3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMk3f pu3 pk3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input coupling, MIM 15.5 x 15.5 um (490 fF), the same on all four race inputs; a leg unit
* (2.65 fF) moves both inputs of a race, for 2 * 1.8 V * 2.65 / 490 = 19 mV of line threshold
* a step before the comparator's attenuation
XCx1 t x1 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCy1 c y1 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCx2 t x2 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
XCy2 c y2 sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* ties to the rails while the clock is low, wide enough to settle within the low phase
XMr1 x1 clkb t vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMr2 y1 clkb c vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMr3 x2 clkb t vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMr4 y2 clkb c vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* leg array, MIM units of 1 x 1 um; 2, 4 and 8 units are drawn as 1 x 2.15, 2.15 x 2.15 and 2.15 x 4.45 um
* Every kick has a twin of the opposite sense on the same rail, so no charge reaches the line and
* lane 0 keeps its common mode. The base (4.6 x 4.6 um) pushes the two inputs of each race
* apart; the code legs pull them back by the same amount on both inputs, so neither race's
* common mode moves with the code.
* ones race: x1 base down and code up, y1 base up and code down
XCb1 pb x1 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCl10 pu0 x1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCl11 pu1 x1 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15
XCl12 pu2 x1 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XCl13 pu3 x1 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=4.45
XCb1y pbu y1 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCl14 pk0 y1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCl15 pk1 y1 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15
XCl16 pk2 y1 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XCl17 pk3 y1 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=4.45
* zeros race, mirrored: x2 base up and code down, y2 base down and code up
XCb2 pbu x2 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCl20 pk0 x2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCl21 pk1 x2 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15
XCl22 pk2 x2 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XCl23 pk3 x2 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=4.45
XCb2y pb y2 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCl24 pu0 y2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCl25 pu1 y2 sky130_fd_pr__cap_mim_m3_1 w=1 l=2.15
XCl26 pu2 y2 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XCl27 pu3 y2 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=4.45

* ones race: low-threshold PMOS pair, since at ss_cold a standard PMOS with its gate near
* 0.8 V and 1.62 V on its source hardly conducts; diode and cross-coupled NMOS load
* n1 rises once x1 climbs past y1; each input device is 2.1 um2 (race offset not yet simulated)
XMt1 s1 on vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMa1 m1 x1 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMb1p n1 y1 s1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMm1a m1 m1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMm1b n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMx1a m1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMx1b n1 m1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* n1 held low until rdyb falls, m1 free so that the kick biases the race towards no trip
XMz1 n1 rdyb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMy1 m1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* skewed low so that the trip is seen early
XMp1n p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMp1p p1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NAND latch: set by p1 falling, cleared while rdy is low
XMs1a q1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMs1b q1 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs1c q1 p1 s1m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMs1d s1m h1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMs1e h1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs1f h1 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs1g h1 q1 h1m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs1h h1m rdy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMo1n out q1 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMo1m out rdyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMo1p o1m q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMo1q out rdyb o1m vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62

* zeros race, the same on y2 against x2
XMt2 s2 on vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMa2 m2 y2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMb2p n2 x2 s2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMm2a m2 m2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMm2b n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMx2a m2 n2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMx2b n2 m2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMz2 n2 rdyb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMy2 m2 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMp2n p2 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMp2p p2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NAND latch: set by p2 falling, cleared while rdy is low
XMs2a q2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMs2b q2 h2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2c q2 p2 s2m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMs2d s2m h2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMs2e h2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2f h2 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2g h2 q2 h2m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2h h2m rdy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMo2n outb q2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMo2m outb rdyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMo2p o2m q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMo2q outb rdyb o2m vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
.ends detector
