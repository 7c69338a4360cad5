* Marnow link: transmit macro, 2 mm bus and receive macro
.include txmacro.spice
.include rxmacro.spice
.subckt link tclk rclk rst_n d0 d1 d2 d3 q0 q1 q2 q3 vrefp vrefn vmidt vmidr done code0 code1 code2 code3 vdd vss
xtx tclk rst_n d0 d1 d2 d3 t0n c0n t1n c1n t2n c2n t3n c3n retn swpn done code0 code1 code2 code3 vmidt
+ vdd vdd vdd vdd vdd vdd vss txmacro
xbus t0n c0n t1n c1n t2n c2n t3n c3n t0f c0f t1f c1f t2f c2f t3f c3f retn retf swpn swpf vss bus
xrx rclk t0f c0f t1f c1f t2f c2f t3f c3f swpf retf vrefp vrefn q0 q1 q2 q3 vmidr
+ vdd vdd vdd vdd vss rxmacro
.ends link
