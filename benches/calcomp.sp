* Marnow calibration comparator bench: trip on lane 0's floating far end, both polarities
.include ../circuits/rxmacro.spice

.param vmid=0.9 wire_r=1 wire_c=1 cline=1 tclk_ns=10 skew_ns=0
.param T={tclk_ns*1n} tstop={51*T}

* Each sweep steps the near-end differential by dstep a cycle from dlow, so that cycle k of a
* sweep starting at cycle k0 is driven to dlow + (k - k0)*dstep. Ones (swap low) run in cycles
* 1 to 16, zeros (swap high) in cycles 18 to 33, and ones with the common mode moved by cmoff
* in cycles 35 to 50. Cycles 17 and 34 let the swap settle.
.param dlow=0.276 dstep=0.003 cmoff=-0.035

* supplies, mid-supply behind 100 ohm, reference behind 1 kohm
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vmid vmid0 0 {vmid}
rmid vmid0 vmidr 100
vrefp refp0 0 {vmid+0.15}
vrefn refn0 0 {vmid-0.15}
rrefp refp0 vrefp 1k
rrefn refn0 vrefn 1k

* receive clock, rising at every multiple of T
vrk rk0 0 pulse(0 {vdd} {T} 100p 100p {T/2-100p} {T})
xrk rk0 0 0 vddb vddb rclk sky130_fd_sc_hd__buf_4

* swap from the transmit end, high for the zeros sweep
vswp swp0 0 pwl(0 0 {16.6*T} 0 {16.6*T+100p} {vdd} {33.6*T} {vdd} {33.6*T+100p} 0)
xswp swp0 0 0 vddb vddb swpn sky130_fd_sc_hd__buf_4

* lane 0 near-end levels, a ramp within each sweep that passes the cycle's level at 0.4 T,
* just after the drive opens. The levels are divided by the line's gain, the far end's share
* of the near-end level at the sampling instant, so that the sweep lands on the far end. The
* first pass of the control block measures the gain.
.param lgain=1
.param ta={0.8*T} tb={16.8*T} tc={33.8*T} te={50.8*T}
.param da={(dlow+dstep*(0.4-1))/lgain} db={(dlow+dstep*(16.4-1))/lgain}
.param dc={(dlow+dstep*(16.4-18))/lgain} dd={(dlow+dstep*(33.4-18))/lgain}
.param de={(dlow+dstep*(33.4-35))/lgain} df={(dlow+dstep*(50.4-35))/lgain}
vtn tsrc 0 pwl(0 {vmid+da/2} {ta} {vmid+da/2} {tb} {vmid+db/2}
+ {tb+100p} {vmid-dc/2} {tc} {vmid-dd/2}
+ {tc+100p} {vmid+cmoff+de/2} {te} {vmid+cmoff+df/2})
vcn csrc 0 pwl(0 {vmid-da/2} {ta} {vmid-da/2} {tb} {vmid-db/2}
+ {tb+100p} {vmid+dc/2} {tc} {vmid+dd/2}
+ {tc+100p} {vmid+cmoff-de/2} {te} {vmid+cmoff-df/2})

* drive through 100 ohm and an NMOS switch, on from 0.05 T to 0.37 T of each cycle. The switch
* gate swings to 1 V above the supply, so that one small device passes mid-supply at every corner
* and little channel charge is left on the line when it opens.
vdrv drv0 0 pulse(0 {vdd+1} {1.05*T} 100p 100p {0.32*T-100p} {T})
rdrv drv0 drv 2k
rts tsrc tdrv 100
rcs csrc cdrv 100
XMt tdrv drv t0n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc cdrv drv c0n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lanes 1 to 3 rest at mid-supply
rt1 t1n vmid0 10k
rc1 c1n vmid0 10k
rt2 t2n vmid0 10k
rc2 c2n vmid0 10k
rt3 t3n vmid0 10k
rc3 c3n vmid0 10k

* bus and receive macro, each output loaded with a flip-flop, ret with the logic's input wire
xbus t0n c0n t1n c1n t2n c2n t3n c3n t0f c0f t1f c1f t2f c2f t3f c3f retn retf swpn swpf 0 bus
xrx rclk t0f c0f t1f c1f t2f c2f t3f c3f swpf retf vrefp vrefn q0 q1 q2 q3 vmidr vdd vdd vdd vdd 0 rxmacro
xf0 rclk q0 0 0 vddb vddb f0 sky130_fd_sc_hd__dfxtp_1
xf1 rclk q1 0 0 vddb vddb f1 sky130_fd_sc_hd__dfxtp_1
xf2 rclk q2 0 0 vddb vddb f2 sky130_fd_sc_hd__dfxtp_1
xf3 rclk q3 0 0 vddb vddb f3 sky130_fd_sc_hd__dfxtp_1
cret retn 0 5f

.csparam cline={cline}
.csparam vmid={vmid}
.csparam vhalf={vdd/2}
.csparam period={T}
.csparam vswitch={0.9*vdd}
.csparam tgain={1.7*T}

.tran 50p {tstop}
.control
set num_threads=1
save v(t0f) v(c0f) v(tsrc) v(csrc) v(retn) v(xrx.ckd) v(xrx.xcc.trkb) v(xrx.xcc.tgate)

* line gain from the first cycle
* At the slow-wire crossings with twice the line capacitance the far end reaches only about
* 80 % of the near-end level within the drive window, which put the whole sweep below the trip.
tran 50p $&tgain
meas tran tfirst when v(xrx.ckd)=$&vhalf fall=1
let vfar = v(t0f) - v(c0f)
let vsource = v(tsrc) - v(csrc)
meas tran dfirst find vfar at=tfirst
meas tran dsource find vsource at=tfirst
let gain = dfirst/dsource
echo "line_gain = $&gain"
alterparam lgain = $&gain
reset

run

* order in the first cycle: the sampling PMOS are off once trkb is at 90 % of the supply,
* and the tail starts to conduct once its gate passes 0.3 V
meas tran topen when v(xrx.xcc.trkb)=$&vswitch rise=1
meas tran ttail when v(xrx.xcc.tgate)=0.3 rise=1
let lead = 1e12*(ttail - topen)
echo "switch_lead_ps = $&lead"

* far end at every sampling instant, dec read at the next rising edge
meas tran tsample when v(xrx.ckd)=$&vhalf fall=1
let dfar = vector(51)*0
let cmfar = vector(51)*0
let dec = vector(51)*0
let vd = v(t0f) - v(c0f)
let vc = (v(t0f) + v(c0f))/2
let k = 1
while k le 50
  let tk = tsample + (k-1)*period
  let tr = (k+1)*period
  meas tran dk find vd at=$&tk
  meas tran ck find vc at=$&tk
  meas tran rk find v(retn) at=$&tr
  let dfar[k] = dk
  let cmfar[k] = ck
  let dec[k] = rk gt vhalf
  let k = k + 1
end

* a sweep must start on its own side of the trip and change once, at the trip: the mean
* of the far end at the deciding cycle and the one before
let found = 0
if dec[1] eq 0
  let k = 2
  while k le 16
    if found eq 0
      if dec[k] ne 0
        let trip_one = 500*abs(dfar[k] + dfar[k-1])
        let cm_one = 1000*(cmfar[k] - vmid)
        let found = 1
      end
    end
    let k = k + 1
  end
end
let seen_one = found

let found = 0
if dec[18] eq 1
  let k = 19
  while k le 33
    if found eq 0
      if dec[k] ne 1
        let trip_zero = 500*abs(dfar[k] + dfar[k-1])
        let cm_zero = 1000*(cmfar[k] - vmid)
        let found = 1
      end
    end
    let k = k + 1
  end
end
let seen_zero = found

let found = 0
if dec[35] eq 0
  let k = 36
  while k le 50
    if found eq 0
      if dec[k] ne 0
        let trip_shifted = 500*abs(dfar[k] + dfar[k-1])
        let cm_shifted = 1000*(cmfar[k] - vmid)
        let found = 1
      end
    end
    let k = k + 1
  end
end
let seen_shifted = found

if seen_one eq 1
  echo "trip_one_mv = $&trip_one"
  echo "cm_one_mv = $&cm_one"
else
  echo "error: the ones sweep saw no trip"
end
if seen_zero eq 1
  echo "trip_zero_mv = $&trip_zero"
  echo "cm_zero_mv = $&cm_zero"
else
  echo "error: the zeros sweep saw no trip"
end
if seen_shifted eq 1
  echo "cm_shifted_mv = $&cm_shifted"
  if seen_one eq 1
    let shift = abs(trip_shifted - trip_one)
    echo "trip_cm_shift_mv = $&shift"
  end
else
  echo "error: the common-mode sweep saw no trip"
end
.endc
.end
