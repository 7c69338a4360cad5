* Marnow swing bench: lane 0's far end after calibration, both polarities
.include ../circuits/link.spice

.param vmid=0.9 wire_r=1 wire_c=1 cline=1 tclk_ns=10 skew_ns=0 repeat=0
.param T={tclk_ns*1n} tstop={29.6*T+10*repeat*T}
* the calibration ends at cycle 25; the data alternate from cycle 26, and the ones of cycle 27 and the
* zeros of cycle 28 are sampled 2 % of a cycle before the receive clock falls. With repeat = 1 the
* data from cycle 27 are 1 1 1 0 0 0 1 0 1 0 0 1, so that each polarity follows both itself and the
* other, and the eleven bits after the first are sampled alike.
.param tone={28*T+skew_ns*1n-0.02*T} tzero={29*T+skew_ns*1n-0.02*T}

.include fixture.spice

* every lane alternates, ones in odd cycles, moving a quarter cycle after each rising edge, or with
* repeat = 1 takes the pattern above from cycle 27
valt alt0 0 pulse(0 {vdd} {0.75*T} 100p 100p {T-100p} {2*T})
vrep rep0 0 pwl(0 0 {26.75*T} 0 {26.75*T+100p} {vdd} {29.75*T} {vdd} {29.75*T+100p} 0 {32.75*T} 0
+ {32.75*T+100p} {vdd} {33.75*T} {vdd} {33.75*T+100p} 0 {34.75*T} 0 {34.75*T+100p} {vdd}
+ {35.75*T} {vdd} {35.75*T+100p} 0 {37.75*T} 0 {37.75*T+100p} {vdd})
bdat0 dsrc0 0 v=(1-repeat)*v(alt0)+repeat*v(rep0)
vdat1 dsrc1 dsrc0 0
vdat2 dsrc2 dsrc0 0
vdat3 dsrc3 dsrc0 0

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
.csparam repeat={repeat}
.csparam tper={T}
.csparam tskew={skew_ns*1n}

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
if repeat > 0.5
* each polarity's largest and smallest swing over the eleven bits of the pattern after its first
  compose bits values 1 1 0 0 0 1 0 1 0 0 1
  let onemax = 0
  let onemin = 10000
  let zeromax = 0
  let zeromin = 10000
  let k = 0
  while k < 11
    let tk = (29 + k - 0.02)*tper + tskew
    meas tran sk find dfar at=$&tk
    if bits[k] > 0.5
      let onemax = 1000*sk gt onemax ? 1000*sk : onemax
      let onemin = 1000*sk lt onemin ? 1000*sk : onemin
    else
      let zeromax = -1000*sk gt zeromax ? -1000*sk : zeromax
      let zeromin = -1000*sk lt zeromin ? -1000*sk : zeromin
    end
    let k = k + 1
  end
  let one = abs(onemax-300) gt abs(onemin-300) ? onemax : onemin
  let zero = abs(zeromax-300) gt abs(zeromin-300) ? zeromax : zeromin
  let worse = abs(one-300) gt abs(zero-300) ? one : zero
  echo "swing_one_max_mv = $&onemax"
  echo "swing_one_min_mv = $&onemin"
  echo "swing_zero_max_mv = $&zeromax"
  echo "swing_zero_min_mv = $&zeromin"
end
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
