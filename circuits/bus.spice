* Marnow 2 mm met2 bus: four shielded pairs and two control wires

* Wire data per um, met2 0.14 um wide over substrate, nominal
*   resistance  125 mOhm/sq, so 0.893 ohm/um (kit Magic technology file, extract section,
*               resist metal2)
*   temperature tc1 = 3.161e-3 and tc2 = -7.272e-7 per K about 30 C (tc1rm2 and tc2rm2 of
*               the kit's r+c model cards)
*   area        17.5 aF/um2 x 0.14 um = 2.45 aF/um (extract section, defaultareacap metal2)
*   fringe      37.76 aF/um per open edge (extract section, defaultperimeter metal2)
*   coupling    80.11 aF/um to each neighbour at 0.28 um space (kit OpenRCX rules, nom,
*               table Metal 3 OVER 0, width 0.14, dist 0.28, cc = 8.01056e-05 pF/um)
* An edge that faces a neighbour 0.28 um away keeps only 2.40 aF/um of its fringe. This is
* what Magic extracts with the kit's technology file for this cross-section, and adding the
* full fringe on top of the coupling would count the same field twice. Ground parts:
*   inner line        2.45 + 2 x 2.40      =  7.25 aF/um
*   outer shield      2.45 + 2.40 + 37.76  = 42.61 aF/um
*   lone control wire 2.45 + 2 x 37.76     = 77.97 aF/um
* A signal rail carries 2000 x (7.25 + 2 x 80.11) = 335 fF in all at nominal.

* 400 um section of the thirteen-line bundle, lines in order S T0 C0 S T1 C1 S T2 C2 S T3 C3 S,
* half of each capacitance at either end so that five in a row form the pi ladder
.subckt bus_bundle_section a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 vss
.param bus_rsec = {0.125 * (400 / 0.14) * wire_r}
.param bus_cinner = {7.25e-18 * 400 / 2 * wire_c * cline}
.param bus_couter = {42.61e-18 * 400 / 2 * wire_c * cline}
.param bus_ccouple = {80.11e-18 * 400 / 2 * wire_c * cline}
.model bus_met2 r (tnom=30 tc1=3.161e-3 tc2=-7.272e-7)

* series resistance
R0 a0 b0 bus_met2 r={bus_rsec}
R1 a1 b1 bus_met2 r={bus_rsec}
R2 a2 b2 bus_met2 r={bus_rsec}
R3 a3 b3 bus_met2 r={bus_rsec}
R4 a4 b4 bus_met2 r={bus_rsec}
R5 a5 b5 bus_met2 r={bus_rsec}
R6 a6 b6 bus_met2 r={bus_rsec}
R7 a7 b7 bus_met2 r={bus_rsec}
R8 a8 b8 bus_met2 r={bus_rsec}
R9 a9 b9 bus_met2 r={bus_rsec}
R10 a10 b10 bus_met2 r={bus_rsec}
R11 a11 b11 bus_met2 r={bus_rsec}
R12 a12 b12 bus_met2 r={bus_rsec}

* ground, near half
Cga0 a0 vss {bus_couter}
Cga1 a1 vss {bus_cinner}
Cga2 a2 vss {bus_cinner}
Cga3 a3 vss {bus_cinner}
Cga4 a4 vss {bus_cinner}
Cga5 a5 vss {bus_cinner}
Cga6 a6 vss {bus_cinner}
Cga7 a7 vss {bus_cinner}
Cga8 a8 vss {bus_cinner}
Cga9 a9 vss {bus_cinner}
Cga10 a10 vss {bus_cinner}
Cga11 a11 vss {bus_cinner}
Cga12 a12 vss {bus_couter}

* ground, far half
Cgb0 b0 vss {bus_couter}
Cgb1 b1 vss {bus_cinner}
Cgb2 b2 vss {bus_cinner}
Cgb3 b3 vss {bus_cinner}
Cgb4 b4 vss {bus_cinner}
Cgb5 b5 vss {bus_cinner}
Cgb6 b6 vss {bus_cinner}
Cgb7 b7 vss {bus_cinner}
Cgb8 b8 vss {bus_cinner}
Cgb9 b9 vss {bus_cinner}
Cgb10 b10 vss {bus_cinner}
Cgb11 b11 vss {bus_cinner}
Cgb12 b12 vss {bus_couter}

* neighbour coupling, near half
Cca0 a0 a1 {bus_ccouple}
Cca1 a1 a2 {bus_ccouple}
Cca2 a2 a3 {bus_ccouple}
Cca3 a3 a4 {bus_ccouple}
Cca4 a4 a5 {bus_ccouple}
Cca5 a5 a6 {bus_ccouple}
Cca6 a6 a7 {bus_ccouple}
Cca7 a7 a8 {bus_ccouple}
Cca8 a8 a9 {bus_ccouple}
Cca9 a9 a10 {bus_ccouple}
Cca10 a10 a11 {bus_ccouple}
Cca11 a11 a12 {bus_ccouple}

* neighbour coupling, far half
Ccb0 b0 b1 {bus_ccouple}
Ccb1 b1 b2 {bus_ccouple}
Ccb2 b2 b3 {bus_ccouple}
Ccb3 b3 b4 {bus_ccouple}
Ccb4 b4 b5 {bus_ccouple}
Ccb5 b5 b6 {bus_ccouple}
Ccb6 b6 b7 {bus_ccouple}
Ccb7 b7 b8 {bus_ccouple}
Ccb8 b8 b9 {bus_ccouple}
Ccb9 b9 b10 {bus_ccouple}
Ccb10 b10 b11 {bus_ccouple}
Ccb11 b11 b12 {bus_ccouple}
.ends bus_bundle_section

* 400 um section of a lone control wire
.subckt bus_wire_section a b vss
.param bus_rsec = {0.125 * (400 / 0.14) * wire_r}
.param bus_cwire = {77.97e-18 * 400 / 2 * wire_c * cline}
.model bus_met2 r (tnom=30 tc1=3.161e-3 tc2=-7.272e-7)
R0 a b bus_met2 r={bus_rsec}
Ca a vss {bus_cwire}
Cb b vss {bus_cwire}
.ends bus_wire_section

.subckt bus t0n c0n t1n c1n t2n c2n t3n c3n t0f c0f t1f c1f t2f c2f t3f c3f retn retf swpn swpf vss

* bundle, near end at the transmit macro; shields tied to vss at both ends
Xs1 vss t0n c0n vss t1n c1n vss t2n c2n vss t3n c3n vss
+ s1_0 t0_1 c0_1 s1_1 t1_1 c1_1 s1_2 t2_1 c2_1 s1_3 t3_1 c3_1 s1_4 vss bus_bundle_section
Xs2 s1_0 t0_1 c0_1 s1_1 t1_1 c1_1 s1_2 t2_1 c2_1 s1_3 t3_1 c3_1 s1_4
+ s2_0 t0_2 c0_2 s2_1 t1_2 c1_2 s2_2 t2_2 c2_2 s2_3 t3_2 c3_2 s2_4 vss bus_bundle_section
Xs3 s2_0 t0_2 c0_2 s2_1 t1_2 c1_2 s2_2 t2_2 c2_2 s2_3 t3_2 c3_2 s2_4
+ s3_0 t0_3 c0_3 s3_1 t1_3 c1_3 s3_2 t2_3 c2_3 s3_3 t3_3 c3_3 s3_4 vss bus_bundle_section
Xs4 s3_0 t0_3 c0_3 s3_1 t1_3 c1_3 s3_2 t2_3 c2_3 s3_3 t3_3 c3_3 s3_4
+ s4_0 t0_4 c0_4 s4_1 t1_4 c1_4 s4_2 t2_4 c2_4 s4_3 t3_4 c3_4 s4_4 vss bus_bundle_section
Xs5 s4_0 t0_4 c0_4 s4_1 t1_4 c1_4 s4_2 t2_4 c2_4 s4_3 t3_4 c3_4 s4_4
+ vss t0f c0f vss t1f c1f vss t2f c2f vss t3f c3f vss vss bus_bundle_section

* ret runs from the receive macro to the transmit macro
Xr1 retf ret_4 vss bus_wire_section
Xr2 ret_4 ret_3 vss bus_wire_section
Xr3 ret_3 ret_2 vss bus_wire_section
Xr4 ret_2 ret_1 vss bus_wire_section
Xr5 ret_1 retn vss bus_wire_section

* swp runs from the transmit macro to the receive macro
Xw1 swpn swp_1 vss bus_wire_section
Xw2 swp_1 swp_2 vss bus_wire_section
Xw3 swp_2 swp_3 vss bus_wire_section
Xw4 swp_3 swp_4 vss bus_wire_section
Xw5 swp_4 swpf vss bus_wire_section
.ends bus
