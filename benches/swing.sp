* Marnow swing bench: lane 0's far end after calibration, both polarities
.include ../circuits/link.spice

.param vmid=0.9 wire_r=1 wire_c=1 cline=1 tclk_ns=10 skew_ns=0
.param T={tclk_ns*1n} tstop={29.6*T}
* the calibration ends at cycle 25; the data alternate from cycle 26, and the ones of cycle 27 and the
* zeros of cycle 28 are sampled 2 % of a cycle before the receive clock falls
.param tone={28*T+skew_ns*1n-0.02*T} tzero={29*T+skew_ns*1n-0.02*T}

.include fixture.spice

* every lane alternates, ones in odd cycles, moving a quarter cycle after each rising edge
vdat0 dsrc0 0 pulse(0 {vdd} {0.75*T} 100p 100p {T-100p} {2*T})
vdat1 dsrc1 0 pulse(0 {vdd} {0.75*T} 100p 100p {T-100p} {2*T})
vdat2 dsrc2 0 pulse(0 {vdd} {0.75*T} 100p 100p {T-100p} {2*T})
vdat3 dsrc3 0 pulse(0 {vdd} {0.75*T} 100p 100p {T-100p} {2*T})

.csparam vmid={vmid}
.csparam cline={cline}
.csparam vhalf={vdd/2}
.csparam tone={tone}
.csparam tzero={tzero}
.csparam tres1={28.5*T-50p}
.csparam tres0={29.5*T-50p}
.csparam tcode={tstop-T}
.csparam trise1={27.5*T-0.1*T}
.csparam trise0={28.5*T-0.1*T}
.csparam tfall1={28*T}
.csparam tfall0={29*T}

.tran 50p {tstop}
.control
set num_threads=1
run
let dfar = v(xlink.t0f) - v(xlink.c0f)
let cmfar = (v(xlink.t0f) + v(xlink.c0f))/2
let dnear = v(xlink.t0n) - v(xlink.c0n)
meas tran tdone when v(done)=$&vhalf rise=1
meas tran sone find dfar at=$&tone
meas tran szero find dfar at=$&tzero
meas tran cone find cmfar at=$&tone
meas tran czero find cmfar at=$&tzero
meas tran rfar1 find dfar at=$&tres1
meas tran rnear1 find dnear at=$&tres1
meas tran rfar0 find dfar at=$&tres0
meas tran rnear0 find dnear at=$&tres0
* the drive's end against the falling edge in both measured cycles
meas tran tcut1 when v(xlink.xtx.xcore.con)=$&vhalf fall=1 td=$&trise1
meas tran tcut0 when v(xlink.xtx.xcore.con)=$&vhalf fall=1 td=$&trise0
let code = (v(code0) gt vhalf) + 2*(v(code1) gt vhalf) + 4*(v(code2) gt vhalf) + 8*(v(code3) gt vhalf)
meas tran cal_code find code at=$&tcode

* the worse polarity is the one farther from 300 mV
let one = 1000*sone
let zero = -1000*szero
let worse = abs(one-300) gt abs(zero-300) ? one : zero
let cmworst = 1000*(abs(cone-vmid) gt abs(czero-vmid) ? cone-vmid : czero-vmid)
let rest = vector(4)
let rest[0] = abs(rfar1)
let rest[1] = abs(rnear1)
let rest[2] = abs(rfar0)
let rest[3] = abs(rnear0)
let residual = 1000*vecmax(rest)
echo "line_scale = $&cline"
echo "swing_mv = $&worse"
echo "swing_one_mv = $&one"
echo "swing_zero_mv = $&zero"
echo "cm_mv = $&cmworst"
echo "residual_mv = $&residual"
let margin = 1e9*((tfall1 - tcut1) lt (tfall0 - tcut0) ? tfall1 - tcut1 : tfall0 - tcut0)
echo "trip_margin_ns = $&margin"
.endc
.end
