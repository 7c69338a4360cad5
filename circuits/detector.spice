* Marnow swing detector: a dual race on lane 0's near end, threshold set by a tap difference
* and trimmed by switched capacitor legs

* one unit cell of the leg array and the couplings, MIM 2 x 2 um
.subckt det_unit a b
XC a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends det_unit
.subckt det_unit2 a b
X1 a b det_unit
X2 a b det_unit
.ends det_unit2
.subckt det_unit4 a b
X1 a b det_unit2
X2 a b det_unit2
.ends det_unit4
.subckt det_unit8 a b
X1 a b det_unit4
X2 a b det_unit4
.ends det_unit8
.subckt det_unit16 a b
X1 a b det_unit8
X2 a b det_unit8
.ends det_unit16

* one resistor unit of the tap divider and the bias branch, about 43 kohm
.subckt det_runit a b vss
XR a b vss sky130_fd_pr__res_high_po w=0.35 l=46
.ends det_runit
.subckt det_rhalf a b vss
XR a b vss sky130_fd_pr__res_high_po w=0.35 l=23
.ends det_rhalf

* One race input: coupled to its rail, tied to a tap while eq is high, and loaded by the legs
* whose code bit is low. A leg lowers the input's share of the rail's swing, so it raises the
* threshold; the swing falls as the code rises.
.subckt det_input rail x tap eq eqb leg0 leg1 leg2 leg3 vdd vss
Xcc rail x det_unit16
XMtie x eq tap vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drawn as two 3 um devices; must settle the input before the rising edge at slow transistors, 1.62 V and 105 C, where the equalize starts late and a 3 um tie left 4 mV that followed the last bit
XMtiep x eqb tap vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the high tap is too close to eq for the NMOS alone, and a standard PMOS hardly conducts there at ss_cold
Xl0 x p0 det_unit
Xl1 x p1 det_unit2
Xl2 x p2 det_unit4
Xl3 x p3 det_unit8
XMs0 p0 leg0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs1 p1 leg1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMs2 p2 leg2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ switch widths follow the leg, so every leg settles alike
XMs3 p3 leg3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends det_input

* One race: out falls once x climbs past y, helped by the slope inputs hx and hy.
.subckt det_race en pb nb x y hx hy out vdd vss

* first stage
XMa n1 x s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2; larger pairs slowed the race more than they cut its offset
XMb m1 y s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMha n1 hx s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ slope pair: trips earlier on a steeper line, against the loop delay
XMhb m1 hy s1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt1 s1 en k1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMk1 k1 nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ eight times the bias branch
XMd1n n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold keeps the stage's common mode near 0.85 V at ss_cold
XMd1m m1 m1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMq1 n1 en m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ levels the first stage while the race is off, so it starts the same whatever it decided last

* second stage, PMOS cross-coupled load and added gate capacitance
XMc n2 m1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMd m2 n1 s2 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMt2 s2 en k2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMk2 k2 nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMd2n n2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMd2m m2 m2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMx2n n2 m2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two thirds of the diode, so the stage gains without latching
XMx2m m2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq2 n2 en m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ levels the second stage while the race is off too; without it a race that ran in the last cycle tripped about 40 ps earlier than one that had idled, 15 to 20 mV of far-end swing at tt
XMgn vss n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgm vss m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* to one rail through mirrors of the second stage's diodes
XMo1 o n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ four times the diode current into o
XMo2 p m2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMo3 p p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo4 o p oq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMo6 oq out vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* o is held low while the race is off and high once it has tripped, until pb rises
XMo5 o pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMh1 o out hp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMh2 hp pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* A trickle of about 0.3 uA keeps each stage biased while the race is off, so that it starts the
* same way whether it was idle for one cycle or for a run of the other bit (a floating tail gave
* 50 mV less swing on the first one after eight zeros at ff_hot).
XMrs1 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrs2 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfn out o vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMfp out o vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends det_race

.subckt detector clk eq bit t c code0 code1 code2 code3 out outb leg0 leg1 leg2 leg3 vdd vss

* tap divider: vh - vl = 2.5/23 of the supply, so the threshold scales with it
XR1 vdd r1 vss det_runit
XR2 r1 r2 vss det_runit
XR3 r2 r3 vss det_runit
XR4 r3 r4 vss det_runit
XR5 r4 r5 vss det_runit
XR6 r5 r6 vss det_runit
XR7 r6 r7 vss det_runit
XR8 r7 vh vss det_rhalf
XR9 vh rh vss det_rhalf
XR10 rh vm vss det_runit
XR11 vm vl vss det_runit
XR12 vl r8 vss det_runit
XR13 r8 r9 vss det_runit
XR14 r9 r10 vss det_runit
XR15 r10 r11 vss det_runit
XR16 r11 r12 vss det_runit
XR17 r12 r13 vss det_runit
XR18 r13 r14 vss det_runit
XR19 r14 r15 vss det_runit
XR20 r15 r16 vss det_runit
XR21 r16 r17 vss det_runit
XR22 r17 r18 vss det_runit
XR23 r18 r19 vss det_runit
XR24 r19 vss vss det_runit
Xdh vh vss det_unit8
Xdm vm vss det_unit8
Xdl vl vss det_unit8

* slope inputs: high-pass copies of t and c about the middle tap, about 0.45 ns with the pairs' gates
Xcht t ht det_unit8
Xchc c hc det_unit8
XRht ht vm vss sky130_fd_pr__res_high_po w=0.35 l=3 $ 3 um, not 2: the larger slope term brought the calibrated swing at ff, 1.98 V and -40 C from 365 to 348 mV
XRhc hc vm vss sky130_fd_pr__res_high_po w=0.35 l=3

* bias branch, about 6 uA at tt
* Four units, not eight: the drawn race's wiring slowed it, and twice the current took about
* 60 mV off the drawn detector's calibrated swing at tt.
XRb1 vdd b1 vss det_runit
XRb2 b1 b2 vss det_runit
XRb3 b2 b3 vss det_runit
XRb4 b3 nb vss det_runit
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock, eq and lane 0's latched bit
XMcbn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcbp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMqbn eqb eq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqbp eqb eq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbbn bitb bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMbbp bitb bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* code latches, transparent while the clock is low, so the code that the logic sets at the
* falling edge reaches the legs before the next drive and holds through it; each leg is on while
* its code bit is low
XMa0n a0 clkb code0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMa0p a0 clk code0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl0n leg0 a0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMl0p leg0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMa1n a1 clkb code1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMa1p a1 clk code1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl1n leg1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMl1p leg1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMa2n a2 clkb code2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMa2p a2 clk code2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl2n leg2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMl2p leg2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMa3n a3 clkb code3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMa3p a3 clk code3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMl3n leg3 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMl3p leg3 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* inputs: the ones race weighs x1 (t, low tap) against y1 (c, high tap), the zeros race
* y2 (c, low tap) against x2 (t, high tap)
Xx1 t x1 vl eq eqb leg0 leg1 leg2 leg3 vdd vss det_input
Xy1 c y1 vh eq eqb leg0 leg1 leg2 leg3 vdd vss det_input
Xx2 t x2 vh eq eqb leg0 leg1 leg2 leg3 vdd vss det_input
Xy2 c y2 vl eq eqb leg0 leg1 leg2 leg3 vdd vss det_input

* Only the race of lane 0's bit runs, from the rising edge until it trips.
XMe1n1 en1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe1n2 en1 bitb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe1n3 en1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe1p1 en1 clkb e1q1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMe1p2 e1q1 bitb e1q2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMe1p3 e1q2 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMe2n1 en2 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe2n2 en2 bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe2n3 en2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe2p1 en2 clkb e2q1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMe2p2 e2q1 bit e2q2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMe2p3 e2q2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMp1n1 pb1 clk p1q vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMp1n2 p1q bit vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMp1p1 pb1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMp1p2 pb1 bit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMp2n1 pb2 clk p2q vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMp2n2 p2q bitb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMp2p1 pb2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMp2p2 pb2 bitb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMf1n f1 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMf1p f1 out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMf2n f2 outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMf2p f2 outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* races
Xr1 en1 pb1 nb x1 y1 ht hc out vdd vss det_race
Xr2 en2 pb2 nb y2 x2 hc ht outb vdd vss det_race
.ends detector
